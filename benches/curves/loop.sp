* preamp curve: loop gain by Tian's probe between the divider's tap switch and the inverting input, gain 10
.include $ROOT/ip/preamp_bias.spice
.include $ROOT/ip/preamp_ota.spice
.include $ROOT/ip/preamp_trimdac.spice
.include $ROOT/ip/preamp_divider.spice
.include $ROOT/benches/wiring.spice

vdd vdd 0 {vdd}
vlow trim_low 0 0
vhigh trim_high 0 {vdd}
vsource source 0 dc 0.45 ac 0
rsource source inp 1k
vref ref_source 0 0.40
rref ref_source ref {1 + strap_ohm}
cload out 0 5p

* leaves wired as in the top level
xbias vdd 0 itail iout idac preamp_bias
xota vdd 0 inp inn out itail iout load_diode load_out trim_low preamp_ota
xtrim vdd 0 idac trim_low trim_low trim_low trim_low trim_high load_diode load_out preamp_trimdac
xdivider vdd 0 out tap ref trim_low preamp_divider
xwiring 0 inp tap out itail iout idac load_diode load_out ref trim_low preamp_wiring

* probe
vprobe inn tap dc 0 ac 0
iprobe 0 inn dc 0 ac 0

.control
set num_threads=1
set filetype=ascii
op
let out_op = v(out)
echo "out_op = $&out_op"
if abs(out_op - 0.9) gt 0.05
  echo "operating point off its rest level, loop figures withheld"
  quit 1
end

alter vprobe acmag=1
alter iprobe acmag=0
ac dec 20 1 1g
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 20 1 1g

let v1 = ac1.v(inn)
let i1 = ac1.i(vprobe)
let v2 = ac2.v(inn)
let i2 = ac2.i(vprobe)
let loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
let loop_db = db(loop)
let loop_deg = 180*cph(loop)/pi
meas ac crossover when loop_db=0 fall=1
meas ac phase_at_crossover find loop_deg at=crossover
let pm_deg = 180 + phase_at_crossover
let crossover_mhz = crossover/1e6
let loop_dc_db = loop_db[0]
echo "crossover_mhz = $&crossover_mhz"
echo "pm_deg = $&pm_deg"
echo "loop_dc_db = $&loop_dc_db"
write loop.raw loop_db loop_deg
.endc
.end
