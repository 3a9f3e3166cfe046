* preamp mode change while running: gain20 toggled at rest and at both ends of the gain-20 swing
.include $ROOT/ip/preamp_bias.spice
.include $ROOT/ip/preamp_ota.spice
.include $ROOT/ip/preamp_trimdac.spice
.include $ROOT/ip/preamp_divider.spice
.include $ROOT/ip/preamp.spice
.include $ROOT/benches/wiring.spice

* power-up at gain 10, then the pin and the reference switch together with 20 ns edges
* every 10 us. The input sits at rest, then at 0.475 V and at 0.425 V, where the output
* reaches 1.40 V and 0.40 V at gain 20 and 1.15 V and 0.65 V at gain 10.
vdd vdd 0 pwl(0 0 2u {vdd})
vtrim_low trim_low 0 0
vtrim_high trim_high 0 pwl(0 0 2u {vdd})
vgain20 gain20 0 pwl(0 0 20u 0 20.02u {vdd} 30u {vdd} 30.02u 0 50u 0 50.02u {vdd} 60u {vdd} 60.02u 0
+ 80u 0 80.02u {vdd} 90u {vdd} 90.02u 0)
vsource source 0 pwl(0 0.45 40u 0.45 40.02u 0.475 70u 0.475 70.02u 0.425)
rsource source inp 1k
vref ref_source 0 pwl(0 0.40 20u 0.40 20.02u 0.426316 30u 0.426316 30.02u 0.40 50u 0.40 50.02u 0.426316
+ 60u 0.426316 60.02u 0.40 80u 0.40 80.02u 0.426316 90u 0.426316 90.02u 0.40)
* tap10's own path to the pin in both modes; tap20's is 0.13 ohm less, under 0.13 % of gain
rref ref_source ref {1 + strap_ohm}
xdut vdd 0 inp ref out trim_low trim_low trim_low trim_low trim_high gain20 preamp
xwiring 0 inp xdut.inn out xdut.itail xdut.iout xdut.idac xdut.load_diode xdut.load_out ref gain20 preamp_wiring
cload out 0 5p

.tran 5n 100u 0 5n
.control
set num_threads=1
save v(out) v(xdut.xbias.rs)
run

* Each toggle settles when out stays within 1 mV of the level averaged over its window's
* last microsecond. Toggles that move the level must leave that band or the run is void.
let points = length(time)
let index = vector(points)
set worst = 0
set void = 0
foreach edge 20 30 50 60 80 90
  let start = $edge*1u
  let stop = start + 9.95u
  let tail = (time gt stop - 1u)*(time lt stop)
  let final = mean(v(out)*tail)/mean(tail)
  let before = (time gt start - 1u)*(time lt start - 0.05u)
  let initial = mean(v(out)*before)/mean(before)
  let window = (time gt start)*(time lt stop)
  let outside = window*(abs(v(out) - final) gt 1m)
  let settle_ns = (time[vecmax(outside*index) + 1] - start)*1e9
  if vecmax(outside) eq 0
    let settle_ns = 0
    if abs(final - initial) gt 2m
      set void = 1
    end
  end
  echo "toggle_{$edge}us_settle_ns = $&settle_ns"
  echo "toggle_{$edge}us_level = $&final"
  let larger = max($worst, settle_ns)
  set worst = $&larger
end

* no start-up failure: the core still runs at the end
let core_mv = (v(xdut.xbias.rs)[points - 1])*1000
echo "core_mv = $&core_mv"
if $void eq 1
  echo "a toggle that moves the output never left its band, run void"
else
  if core_mv lt 40
    echo "reference current low at the end, run void"
  else
    let settle_us = $worst/1000
    echo "settle_us = $&settle_us"
  end
end
.endc
.end
