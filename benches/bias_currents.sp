* preamp_bias alone: output currents after a supply ramp, each output at its load's voltage
.include $ROOT/ip/preamp_bias.spice

* supply ramp of 1 us, so the start-up circuit brings the core up
vdd vdd 0 pwl(0 0 1u {vdd})

* The OTA's tail diode and M9 hold itail and iout about 0.7 V under vdd, and the DAC's
* diode holds idac near 0.55 V. Each source follows its level only once the supply is
* above it, so no drain junction is driven forward during the ramp.
vtail tail_load 0 pwl(0 0 {0.7/vdd*1u} 0 1u {vdd - 0.7})
vout out_load 0 pwl(0 0 {0.7/vdd*1u} 0 1u {vdd - 0.7})
vdac dac_load 0 pwl(0 0 1u 0.55)

xdut vdd 0 tail_load out_load dac_load preamp_bias

* one divider unit, so that iout times R can be read over temperature
vres res_top 0 1
xres res_top 0 0 sky130_fd_pr__res_high_po W=5.73 L=9.3

.options method=gear
.tran 20n 60u 0 200n
.control
set num_threads=1
save i(vtail) i(vout) i(vdac) i(vres)
run

let last = length(time) - 1
let itail_ua = -i(vtail)[last] * 1e6
let iout_ua = -i(vout)[last] * 1e6
let idac_ua = i(vdac)[last] * 1e6
let iout_r_mv = iout_ua * 1e-3 / (-i(vres)[last])
echo "itail_ua = $&itail_ua"
echo "iout_ua = $&iout_ua"
echo "idac_ua = $&idac_ua"
echo "iout_r_mv = $&iout_r_mv"
.endc
.end
