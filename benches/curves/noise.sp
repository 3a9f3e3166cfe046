* preamp curve: input noise density at code 16, source resistor noiseless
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
rsource source inp 1k noisy=0
vref ref_source 0 0.40
rref ref_source ref {1 + strap_ohm} noisy=0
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
  echo "operating point off its rest level, noise withheld"
  quit 1
end

* 20 points a decade from 10 Hz, so 1 kHz is point 40 and 100 kHz point 80
noise v(out) vsource dec 20 10 10meg
setplot noise1
let f_1k = frequency[40]
let f_100k = frequency[80]
if abs(f_1k/1k - 1) gt 1e-6 or abs(f_100k/100k - 1) gt 1e-6
  echo "noise points off their frequencies, figures withheld"
  quit 1
end
let en_1k_nv = inoise_spectrum[40]*1e9
let en_100k_nv = inoise_spectrum[80]*1e9
echo "en_1k_nv = $&en_1k_nv"
echo "en_100k_nv = $&en_100k_nv"
write noise.raw inoise_spectrum
.endc
.end
