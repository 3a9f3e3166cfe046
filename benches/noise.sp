* preamp input noise, source resistor noiseless, at trim codes 0, 16 and 31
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
vsource source 0 dc 0.45 ac 1
rsource source inp 1k noisy=0
vref ref_source 0 0.40
rref ref_source ref {1 + strap_ohm} noisy=0
xdut vdd 0 inp ref out trim0 trim1 trim2 trim3 trim4 preamp
xwiring 0 inp xdut.fb out xdut.itail xdut.iout xdut.idac xdut.load_diode xdut.load_out ref preamp_wiring
cload out 0 5p

.control
set num_threads=1
set filetype=ascii
op
let supply_op = v(vdd)
set supply = $&supply_op

* code 0
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = 0
noise v(out) vsource dec 10 1k 100k 1
let density_1k = noise1.inoise_spectrum[0]*1e9
let density_100k = noise1.inoise_spectrum[20]*1e9
set en_1k_code0 = $&density_1k
set en_100k_code0 = $&density_100k
echo "en_1k_code0 = $en_1k_code0"
echo "en_100k_code0 = $en_100k_code0"
setplot noise1
write noise_code0.raw

* code 16
alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
alter vtrim4 dc = $supply
noise v(out) vsource dec 10 1k 100k 1
let density_1k = noise3.inoise_spectrum[0]*1e9
let density_100k = noise3.inoise_spectrum[20]*1e9
set en_1k_code16 = $&density_1k
set en_100k_code16 = $&density_100k
echo "en_1k_code16 = $en_1k_code16"
echo "en_100k_code16 = $en_100k_code16"
setplot noise3
write noise_code16.raw

* code 31
alter vtrim0 dc = $supply
alter vtrim1 dc = $supply
alter vtrim2 dc = $supply
alter vtrim3 dc = $supply
alter vtrim4 dc = $supply
noise v(out) vsource dec 10 1k 100k 1
let density_1k = noise5.inoise_spectrum[0]*1e9
let density_100k = noise5.inoise_spectrum[20]*1e9
set en_1k_code31 = $&density_1k
set en_100k_code31 = $&density_100k
echo "en_1k_code31 = $en_1k_code31"
echo "en_100k_code31 = $en_100k_code31"
setplot noise5
write noise_code31.raw

* worst of the three codes
let en_1k_nv = max(max($en_1k_code0, $en_1k_code16), $en_1k_code31)
let en_100k_nv = max(max($en_100k_code0, $en_100k_code16), $en_100k_code31)
echo "en_1k_nv = $&en_1k_nv"
echo "en_100k_nv = $&en_100k_nv"
.endc
.end
