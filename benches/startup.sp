* preamp start-up from a supply ramp of ramp_us, at gain 10 and gain 20
.include $ROOT/ip/preamp_bias.spice
.include $ROOT/ip/preamp_ota.spice
.include $ROOT/ip/preamp_trimdac.spice
.include $ROOT/ip/preamp_divider.spice
.include $ROOT/ip/preamp.spice
.include $ROOT/benches/wiring.spice

* mode: 0 for gain 10, 1 for gain 20
.param gain20_on = 0

vdd vdd 0 pwl(0 0 {ramp_us*1u} {vdd})
vtrim_low trim_low 0 0
vtrim_high trim_high 0 pwl(0 0 {ramp_us*1u} {vdd})
vgain20 gain20 0 pwl(0 0 {ramp_us*1u} {gain20_on*vdd})
vramp ramp_end 0 {ramp_us*1u}
vsource source 0 0.45
rsource source inp 1k
vref ref_source 0 {0.40 + gain20_on*0.026316}
rref ref_source ref {1 + strap_ohm + gain20_on*(strap_ohm_g20 - strap_ohm)}
xdut vdd 0 inp ref out trim_low trim_low trim_low trim_low trim_high gain20 preamp
xwiring 0 inp xdut.inn out xdut.itail xdut.iout xdut.idac xdut.load_diode xdut.load_out ref gain20 preamp_wiring
cload out 0 5p

.tran 10n {ramp_us*1u + 40u} 0 50n
.control
set num_threads=1
save v(out) v(ramp_end) v(xdut.xbias.rs)

foreach gain 10 20
  if $gain eq 20
    alterparam gain20_on = 1
    reset
    set suffix = "_g20"
  else
    set suffix = ""
  end
  run

  * first sample after the last one outside 20 mV of the expected 0.90 V
  let ramp = v(ramp_end)[0]
  let points = length(time)
  let index = vector(points)
  let outside = abs(v(out) - 0.9) gt 0.02
  let settled_at = min(vecmax(outside*index) + 1, points - 1)
  * already settled when the ramp ends reads zero
  let settle = max(time[settled_at] - ramp, 0)
  let settle_us = settle*1e6
  let final_out = v(out)[points - 1]

  * core resistor voltage, n UT ln K, 54 to 97 mV over the corners when the reference runs
  let core_mv = (v(xdut.xbias.rs)[points - 1])*1000
  echo "final_out$suffix = $&final_out"
  echo "core_mv$suffix = $&core_mv"
  if abs(final_out - 0.9) gt 0.02
    echo "output not at its rest level at the end, run void"
  else
    if core_mv lt 40
      echo "reference current low at the end, run void"
    else
      if core_mv gt 140
        echo "reference current high at the end, run void"
      else
        echo "settle_us$suffix = $&settle_us"
      end
    end
  end
end
.endc
.end
