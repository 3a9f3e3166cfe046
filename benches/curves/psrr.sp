* preamp curve: supply rejection, output ripple referred to the input by the closed-loop gain
.include $ROOT/ip/preamp_bias.spice
.include $ROOT/ip/preamp_ota.spice
.include $ROOT/ip/preamp_trimdac.spice
.include $ROOT/ip/preamp_divider.spice
.include $ROOT/ip/preamp.spice
.include $ROOT/benches/wiring.spice

* The high trim pin is tied to vdd because the pins are driven from the same supply.
vdd vdd 0 dc {vdd} ac 0
vlow trim_low 0 0
vsource source 0 dc 0.45 ac 0
rsource source inp 1k
vref ref_source 0 0.40
rref ref_source ref {1 + strap_ohm}
vgain20 gain_low 0 0
xdut vdd 0 inp ref out trim_low trim_low trim_low trim_low vdd gain_low preamp
xwiring 0 inp xdut.inn out xdut.itail xdut.iout xdut.idac xdut.load_diode xdut.load_out ref gain_low preamp_wiring
cload out 0 5p

.control
set num_threads=1
set filetype=ascii
op
let out_op = v(out)
echo "out_op = $&out_op"
if abs(out_op - 0.9) gt 0.05
  echo "operating point off its rest level, rejection withheld"
  quit 1
end

alter vdd acmag=1
alter vsource acmag=0
ac dec 20 10 100meg
alter vdd acmag=0
alter vsource acmag=1
ac dec 20 10 100meg

let psrr_db = db(ac2.v(out)) - db(ac1.v(out))
meas ac psrr_100_db find psrr_db at=100
meas ac psrr_10k_db find psrr_db at=10k
meas ac psrr_1meg_db find psrr_db at=1meg
write psrr.raw psrr_db
.endc
.end
