* preamp_divider alone: on-resistance of the selected tap switch, tap held at 0.50 V
.include $ROOT/ip/preamp_divider.spice

vsupply vdd 0 {vdd}
vgain gain20 0 0

* out and ref at the same level, so every tap rests at 0.50 V with no current in the divider
vdrive out 0 0.50
vref ref 0 0.50

* a small test current through the switch from inn
itest 0 inn dc 10u

xdut vdd 0 out inn ref gain20 preamp_divider

.control
set num_threads=1

op
let switch_ohm = (v(inn) - v(xdut.tap10)) / 10u
print switch_ohm

let high = v(vdd)
set vhigh = "$&high"
alter vgain dc = $vhigh
op
let switch_ohm_g20 = (v(inn) - v(xdut.tap20)) / 10u
print switch_ohm_g20
.endc
.end
