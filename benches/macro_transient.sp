* preamp drawn and extracted flat: power-up, then the input stepped over the full swing
.include $ROOT/ip/preamp_bias.spice
.include $ROOT/ip/preamp_ota.spice
.include $ROOT/ip/preamp_trimdac.spice
.include $ROOT/ip/preamp_divider.spice
.include $ROOT/ip/preamp.spice
.include $ROOT/benches/wiring.spice

* supply ramp and trim code 16, pins following the supply
vdd vdd 0 pwl(0 0 2u {vdd})
vtrim_low trim_low 0 0
vtrim_high trim_high 0 pwl(0 0 2u {vdd})

* bridge: rest at 0.45 V, then 0.40 V and 0.50 V with 20 ns edges
vsource source 0 pwl(0 0.45 30u 0.45 30.02u 0.40 42u 0.40 42.02u 0.50 54u 0.50)
rsource source inp 1k

* The flat extraction holds the wiring's capacitance but no resistance, so the macro's
* own reference path rides on the port's 1 ohm, as in the other benches.
vref ref_source 0 0.40
rref ref_source ref {1 + strap_ohm}

vgain20 gain_low 0 0
xdut vdd 0 inp ref out trim_low trim_low trim_low trim_low trim_high gain_low preamp
cload out 0 5p

.tran 5n 54u 0 20n
.control
set num_threads=1
save v(out) v(source) i(vdd) v(xdut.xota_tail) v(xdut.load_diode) v(xdut.load_out)
run

* rest point
meas tran idd avg i(vdd) from=26u to=29.9u
meas tran out_rest avg v(out) from=26u to=29.9u
let idd_ma = -idd*1000
echo "idd_ma = $&idd_ma"
echo "out_rest = $&out_rest"

* settled levels
meas tran out_low avg v(out) from=40u to=41.9u
meas tran in_low avg v(source) from=40u to=41.9u
meas tran out_high avg v(out) from=52u to=53.9u
meas tran in_high avg v(source) from=52u to=53.9u
let gain = (out_high - out_low)/(in_high - in_low)
echo "gain = $&gain"

* The pair's tail is an inner net of the amplifier, named xota_tail in the flat extraction.
meas tran tail_low avg v(xdut.xota_tail) from=40u to=41.9u
meas tran diode_low avg v(xdut.load_diode) from=40u to=41.9u
meas tran mirror_high avg v(xdut.load_out) from=52u to=53.9u
meas tran tail_high avg v(xdut.xota_tail) from=52u to=53.9u
let vsd_m1_low = tail_low - diode_low
let vsd_m2_high = tail_high - mirror_high
echo "vsd_m1_low = $&vsd_m1_low"
echo "vsd_m2_high = $&vsd_m2_high"
.endc
.end
