* preamp_divider alone: closed-loop gain that each tap sets, driven over the output swing
.include $ROOT/ip/preamp_divider.spice

vsupply vdd 0 {vdd}
vgain gain20 0 0

* amplifier output through its closed-loop output resistance, with the SAR's sampling capacitor
vdrive drive 0 dc 0.90
rdrive drive out 10
cload out 0 5p

* the reference pin's own source resistance
vref ref_source 0 0.40
rref ref_source ref 1

* the input pair's gate on inn, which draws no current, so inn reads the selected tap
cinn inn 0 2p

xdut vdd 0 out inn ref gain20 preamp_divider

.control
set num_threads=1
option reltol=1e-6 vntol=1e-9

* gain 10: out over the swing, ref at 0.40 V
dc vdrive 0.4 1.4 0.5
let divider_gain = (v(out)[2] - v(out)[0]) / (v(inn)[2] - v(inn)[0])

* Wiring between tap10 and the ref pin in excess of Rf/9, at the top of the swing, where the
* current is largest. The heads are alike on every unit, so only the wiring is left.
let current = v(ref)[2] - v(ref_source)[2]
let upper = (v(out)[2] - v(inn)[2]) / current
let lower = (v(inn)[2] - v(ref)[2]) / current
let tap10_excess_signed_ohm = lower - upper / 9
let tap10_excess_ohm = abs(tap10_excess_signed_ohm)
print divider_gain tap10_excess_ohm tap10_excess_signed_ohm

* gain 20: the same with gain20 high and ref at 0.4263 V
let high = v(vdd)[0]
set vhigh = "$&high"
alter vgain dc = $vhigh
alter vref dc = 0.4263
dc vdrive 0.4 1.4 0.5
let divider_gain_g20 = (v(out)[2] - v(out)[0]) / (v(inn)[2] - v(inn)[0])
let current = v(ref)[2] - v(ref_source)[2]
let upper = (v(out)[2] - v(inn)[2]) / current
let lower = (v(inn)[2] - v(ref)[2]) / current
let tap20_excess_signed_ohm = lower - upper / 19
let tap20_excess_ohm = abs(tap20_excess_signed_ohm)
print divider_gain_g20 tap20_excess_ohm tap20_excess_signed_ohm
.endc
.end
