* preamp_ota alone: loop gain at beta 0.1 into the divider's load, bias currents as the bias block gives them
.include $ROOT/ip/preamp_ota.spice

vdd vdd 0 {vdd}
xdut vdd 0 inp inn out itail iout load_diode load_out 0 preamp_ota

* bias block outputs, and the trim DAC's 31 sinks of idac/24 split evenly
iitail itail 0 10u
iiout iout 0 10u
idac_diode load_diode 0 0.646u
idac_out load_out 0 0.646u

* bridge source and the divider as the macro loads the amplifier
vsource source 0 dc 0.45 ac 0
rsource source inp 1k
rf out fb 1800
rg fb ref 200
rref ref ref_source 1
vref ref_source 0 0.40
cload out 0 5p

* probe
vprobe inn fb dc 0 ac 0
iprobe 0 inn dc 0 ac 0

.control
set num_threads=1
op
let out_op = v(out)
let input_uv = (v(inp) - v(inn))*1e6
echo "out_op = $&out_op"
echo "input_uv = $&input_uv"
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
let open_loop = ac1.v(out)/(ac1.v(inp) - ac1.v(inn))
let a0_db = db(open_loop[0])
echo "pm_deg = $&pm_deg"
echo "crossover_mhz = $&crossover_mhz"
echo "a0_db = $&a0_db"
.endc
.end
