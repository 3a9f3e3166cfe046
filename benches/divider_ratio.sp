* preamp_divider alone: closed-loop gain that its ratio sets, driven over the output swing
.include $ROOT/ip/preamp_divider.spice

* amplifier output through its closed-loop output resistance, with the SAR's sampling capacitor
vdrive drive 0 dc 0.90
rdrive drive out 10
cload out 0 5p

* the reference pin's own source resistance
vref ref_source 0 0.40
rref ref_source ref 1

* the input pair's gate on fb
cinn fb 0 2p

xdut out fb ref 0 preamp_divider

.control
set num_threads=1
dc vdrive 0.4 1.4 0.5
let out_span = v(out)[2] - v(out)[0]
let fb_span = v(fb)[2] - v(fb)[0]
let divider_gain = out_span / fb_span
print divider_gain

* Rg's path to the pin in excess of Rf/9, at the top of the swing: the strap as the gain sees it
let current = (v(ref)[2] - v(ref_source)[2]) / 1
let rf_path = (v(out)[2] - v(fb)[2]) / current
let rg_path = (v(fb)[2] - v(ref)[2]) / current
let strap_ohm = rg_path - rf_path / 9
print strap_ohm
.endc
.end
