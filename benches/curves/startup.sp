* preamp curve: output and supply against time for a 1 us supply ramp
.include $ROOT/ip/preamp_bias.spice
.include $ROOT/ip/preamp_ota.spice
.include $ROOT/ip/preamp_trimdac.spice
.include $ROOT/ip/preamp_divider.spice
.include $ROOT/ip/preamp.spice
.include $ROOT/benches/wiring.spice

vdd vdd 0 pwl(0 0 1u {vdd})
vtrim_low trim_low 0 0
vtrim_high trim_high 0 pwl(0 0 1u {vdd})
vsource source 0 0.45
rsource source inp 1k
vref ref_source 0 0.40
rref ref_source ref {1 + strap_ohm}
vgain20 gain_low 0 0
xdut vdd 0 inp ref out trim_low trim_low trim_low trim_low trim_high gain_low preamp
xwiring 0 inp xdut.inn out xdut.itail xdut.iout xdut.idac xdut.load_diode xdut.load_out ref gain_low preamp_wiring
cload out 0 5p

.tran 10n 20u 0 50n
.control
set num_threads=1
set filetype=ascii
save v(out) v(vdd) v(xdut.xbias.rs)
run

* first sample after the last one outside 20 mV of 0.90 V, counted from the ramp's end
let points = length(time)
let index = vector(points)
let outside = abs(v(out) - 0.9) gt 0.02
let settled_at = min(vecmax(outside*index) + 1, points - 1)
let settle_us = max(time[settled_at] - 1u, 0)*1e6
let final_out = v(out)[points - 1]
let core_mv = v(xdut.xbias.rs)[points - 1]*1000
echo "final_out = $&final_out"
echo "core_mv = $&core_mv"
if abs(final_out - 0.9) gt 0.02
  echo "output not at its rest level at the end, settling withheld"
  quit 1
end
echo "settle_us = $&settle_us"
write startup.raw v(out) v(vdd)
.endc
.end
