* preamp start-up from the zero-current state with the supply already up, at gain 10
.include $ROOT/ip/preamp_bias.spice
.include $ROOT/ip/preamp_ota.spice
.include $ROOT/ip/preamp_trimdac.spice
.include $ROOT/ip/preamp_divider.spice
.include $ROOT/ip/preamp.spice
.include $ROOT/benches/wiring.spice

vdd vdd 0 {vdd}
vtrim_low trim_low 0 0
vtrim_high trim_high 0 {vdd}
vgain20 gain20 0 0
vsource source 0 0.45
rsource source inp 1k
vref ref_source 0 0.40
rref ref_source ref {1 + strap_ohm}
xdut vdd 0 inp ref out trim_low trim_low trim_low trim_low trim_high gain20 preamp
xwiring 0 inp xdut.inn out xdut.itail xdut.iout xdut.idac xdut.load_diode xdut.load_out ref gain20 preamp_wiring
cload out 0 5p

* Both loops of the reference held off through the operating point: the core's mirror gates
* at the rails, its resistor and the start-up node discharged, and the Vgs/R branch dark.
* Without uic the holds act only on the operating point and are let go at t = 0.
.ic v(xdut.xbias.pb)={vdd} v(xdut.xbias.nb)=0 v(xdut.xbias.rs)=0 v(xdut.xbias.su)=0
+ v(xdut.xbias.y)=0 v(xdut.xbias.x)=0 v(xdut.xbias.z)={vdd}

.tran 10n 40u 0 50n
.control
set num_threads=1
save v(out) v(vdd) v(xdut.xbias.rs) v(xdut.xbias.pb) v(xdut.xbias.nb)
run

* state at the first time point, which must still be the held one
let rs_start_mv = v(xdut.xbias.rs)[0]*1000
let pb_start = v(xdut.xbias.pb)[0]
let nb_start = v(xdut.xbias.nb)[0]
let out_start = v(out)[0]
let rs_next_mv = v(xdut.xbias.rs)[1]*1000
echo "rs_start_mv = $&rs_start_mv"
echo "rs_next_mv = $&rs_next_mv"
echo "pb_start = $&pb_start"
echo "nb_start = $&nb_start"
echo "out_start = $&out_start"

* first sample after the last one outside 20 mV of the expected 0.90 V
let points = length(time)
let index = vector(points)
let outside = abs(v(out) - 0.9) gt 0.02
let settled_at = min(vecmax(outside*index) + 1, points - 1)
let settle_us = time[settled_at]*1e6
let final_out = v(out)[points - 1]

* core resistor voltage, n UT ln K, 54 to 97 mV over the corners when the reference runs
let core_mv = (v(xdut.xbias.rs)[points - 1])*1000
* first sample where the core carries half its final current
let core_on = vecmin(index + (v(xdut.xbias.rs)*1000 lt core_mv/2)*points)
let core_on_us = time[min(core_on, points - 1)]*1e6
echo "final_out = $&final_out"
echo "core_mv = $&core_mv"
let held = (rs_start_mv lt 1) and (nb_start lt 0.05) and (pb_start gt v(vdd)[0] - 0.05)
if held eq 0
  echo "core not at zero current at the first time point, run void"
else
  if abs(out_start - 0.9) le 0.02
    echo "output already at its rest level at the first time point, run void"
  else
    if abs(final_out - 0.9) gt 0.02
      echo "output not at its rest level at the end, run void"
    else
      if core_mv lt 40
        echo "reference current low at the end, run void"
      else
        if core_mv gt 140
          echo "reference current high at the end, run void"
        else
          echo "core_on_us = $&core_on_us"
          echo "settle_us = $&settle_us"
        end
      end
    end
  end
end
.endc
.end
