* preamp curve: input offset against trim code, no mismatch
.include $ROOT/ip/preamp_bias.spice
.include $ROOT/ip/preamp_ota.spice
.include $ROOT/ip/preamp_trimdac.spice
.include $ROOT/ip/preamp_divider.spice
.include $ROOT/ip/preamp.spice
.include $ROOT/benches/wiring.spice

vdd vdd 0 {vdd}
vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0
vsource source 0 0.45
rsource source inp 1k
vref ref_source 0 0.40
rref ref_source ref {1 + strap_ohm}
vgain20 gain_low 0 0
xdut vdd 0 inp ref out trim0 trim1 trim2 trim3 trim4 gain_low preamp
xwiring 0 inp xdut.inn out xdut.itail xdut.iout xdut.idac xdut.load_diode xdut.load_out ref gain_low preamp_wiring
cload out 0 5p

.control
set num_threads=1
set filetype=ascii
op
let supply = v(vdd)
set supply = $&supply
let code = vector(32)
let offset_uv = vector(32)
let gain = vector(32)
set table = $curplot

* The offset is (v(out) - 0.90 V)/gain at 0.45 V in, with the gain taken across 0.44 to
* 0.46 V at the same code, as trim.procedure reads the tester. This is the input shift
* that would bring the output back to its 0.90 V rest.
foreach n 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let level = $supply*(floor($n/1) % 2)
  alter vtrim0 dc = $&level
  let level = $supply*(floor($n/2) % 2)
  alter vtrim1 dc = $&level
  let level = $supply*(floor($n/4) % 2)
  alter vtrim2 dc = $&level
  let level = $supply*(floor($n/8) % 2)
  alter vtrim3 dc = $&level
  let level = $supply*(floor($n/16) % 2)
  alter vtrim4 dc = $&level
  dc vsource 0.44 0.46 0.01
  let slope = (v(out)[2] - v(out)[0])/0.02
  let offset = (v(out)[1] - 0.9)/slope*1e6
  set sweep = $curplot
  setplot $table
  let gain[$n] = {$sweep}.slope
  let offset_uv[$n] = {$sweep}.offset
end

* straight line by least squares, and the worst departure from it
setplot $table
let code_mean = mean(code)
let offset_mean = mean(offset_uv)
let step_uv = mean((code - code_mean)*(offset_uv - offset_mean))/mean((code - code_mean)^2)
let line = offset_mean + step_uv*(code - code_mean)
let nonlinearity_uv = vecmax(abs(offset_uv - line))
let zero_code = code_mean - offset_mean/step_uv
let offset_code0_uv = offset_uv[0]
let offset_code16_uv = offset_uv[16]
let offset_code31_uv = offset_uv[31]
let gain_min = vecmin(gain)
let gain_max = vecmax(gain)
echo "step_uv = $&step_uv"
echo "nonlinearity_uv = $&nonlinearity_uv"
echo "zero_code = $&zero_code"
echo "offset_code0_uv = $&offset_code0_uv"
echo "offset_code16_uv = $&offset_code16_uv"
echo "offset_code31_uv = $&offset_code31_uv"
echo "gain_min = $&gain_min"
echo "gain_max = $&gain_max"

setplot new
let code = {$table}.code
let offset_uv = {$table}.offset_uv
let gain = {$table}.gain
write trimcurve.raw code offset_uv gain
.endc
.end
