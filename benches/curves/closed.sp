* preamp curve: closed-loop response from a 1 kohm source into 5 pF
.include $ROOT/ip/preamp_bias.spice
.include $ROOT/ip/preamp_ota.spice
.include $ROOT/ip/preamp_trimdac.spice
.include $ROOT/ip/preamp_divider.spice
.include $ROOT/ip/preamp.spice
.include $ROOT/benches/wiring.spice

vdd vdd 0 {vdd}
vlow trim_low 0 0
vhigh trim_high 0 {vdd}
vsource source 0 dc 0.45 ac 1
rsource source inp 1k
vref ref_source 0 0.40
rref ref_source ref {1 + strap_ohm}
vgain20 gain_low 0 0
xdut vdd 0 inp ref out trim_low trim_low trim_low trim_low trim_high gain_low preamp
xwiring 0 inp xdut.inn out xdut.itail xdut.iout xdut.idac xdut.load_diode xdut.load_out ref gain_low preamp_wiring
cload out 0 5p

.control
set num_threads=1
set filetype=ascii
op
let out_op = v(out)
echo "out_op = $&out_op"
if abs(out_op - 0.9) gt 0.05
  echo "operating point off its rest level, bandwidth withheld"
  quit 1
end

ac dec 40 10 1g
let gain_db = vdb(out)
let gain_deg = 180*cph(v(out))/pi
let low_db = gain_db[0]
let edge_db = low_db - 3
let peak_db = vecmax(gain_db) - low_db
meas ac bandwidth when gain_db=edge_db fall=last
let bw_mhz = bandwidth/1e6
echo "low_gain_db = $&low_db"
echo "bw_mhz = $&bw_mhz"
echo "peaking_db = $&peak_db"
write closed.raw gain_db gain_deg
.endc
.end
