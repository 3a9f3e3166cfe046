* preamp curve: step response into 5 pF, small and full-swing steps with 20 ns edges
.include $ROOT/ip/preamp_bias.spice
.include $ROOT/ip/preamp_ota.spice
.include $ROOT/ip/preamp_trimdac.spice
.include $ROOT/ip/preamp_divider.spice
.include $ROOT/ip/preamp.spice
.include $ROOT/benches/wiring.spice

* power-up, then from rest +10 mV at 10 us, full swing up at 20 us and down at 25 us
vdd vdd 0 pwl(0 0 1u {vdd})
vtrim_low trim_low 0 0
vtrim_high trim_high 0 pwl(0 0 1u {vdd})
vsource source 0 pwl(0 0.45 10u 0.45 10.02u 0.46 15u 0.46 15.02u 0.40 20u 0.40 20.02u 0.50
+ 25u 0.50 25.02u 0.40 30u 0.40)
rsource source inp 1k
vref ref_source 0 0.40
rref ref_source ref {1 + strap_ohm}
vgain20 gain_low 0 0
xdut vdd 0 inp ref out trim_low trim_low trim_low trim_low trim_high gain_low preamp
xwiring 0 inp xdut.inn out xdut.itail xdut.iout xdut.idac xdut.load_diode xdut.load_out ref gain_low preamp_wiring
cload out 0 5p

* The 1 ns ceiling sets the resolution of the settling times.
.tran 1n 30u 0 1n
.control
set num_threads=1
set filetype=ascii
save v(out) v(source)
run

* Settling is counted from the start of each input edge to the first sample after
* the last one outside the band around the level averaged over the window's last microsecond.
* A step that never left its band has no settling time, so none is printed.
let points = length(time)
let index = vector(points)

* small step
meas tran small_start avg v(out) from=9u to=9.95u
meas tran small_final avg v(out) from=14u to=14.95u
let size = abs(small_final - small_start)
let window = (time gt 10u)*(time lt 14.95u)
let outside = window*(abs(v(out) - small_final) gt 1m)
let small_left_1mv = vecmax(outside)
let small_settle_1mv_ns = (time[vecmax(outside*index) + 1] - 10u)*1e9
let outside = window*(abs(v(out) - small_final) gt 0.01*size)
let small_left_pct = vecmax(outside)
let small_settle_pct_ns = (time[vecmax(outside*index) + 1] - 10u)*1e9
let small_step_mv = (small_final - small_start)*1000

* full swing up
meas tran rise_start avg v(out) from=19u to=19.95u
meas tran rise_final avg v(out) from=24u to=24.95u
let size = abs(rise_final - rise_start)
let window = (time gt 20u)*(time lt 24.95u)
let outside = window*(abs(v(out) - rise_final) gt 1m)
let rise_left_1mv = vecmax(outside)
let rise_settle_1mv_ns = (time[vecmax(outside*index) + 1] - 20u)*1e9
let outside = window*(abs(v(out) - rise_final) gt 0.01*size)
let rise_left_pct = vecmax(outside)
let rise_settle_pct_ns = (time[vecmax(outside*index) + 1] - 20u)*1e9

* full swing down
meas tran fall_final avg v(out) from=29u to=29.95u
let size = abs(fall_final - rise_final)
let window = (time gt 25u)*(time lt 29.95u)
let outside = window*(abs(v(out) - fall_final) gt 1m)
let fall_left_1mv = vecmax(outside)
let fall_settle_1mv_ns = (time[vecmax(outside*index) + 1] - 25u)*1e9
let outside = window*(abs(v(out) - fall_final) gt 0.01*size)
let fall_left_pct = vecmax(outside)
let fall_settle_pct_ns = (time[vecmax(outside*index) + 1] - 25u)*1e9

* slew from 20 % to 80 % of each step
let small_20 = small_start + 0.2*(small_final - small_start)
let small_80 = small_start + 0.8*(small_final - small_start)
meas tran small_rise_20 when v(out)=small_20 rise=1 from=10u to=14u
meas tran small_rise_80 when v(out)=small_80 rise=1 from=10u to=14u
let slew_small_v_us = 0.6*(small_final - small_start)/(small_rise_80 - small_rise_20)/1e6
let level_20 = rise_start + 0.2*(rise_final - rise_start)
let level_80 = rise_start + 0.8*(rise_final - rise_start)
meas tran rise_20 when v(out)=level_20 rise=1 from=20u to=24u
meas tran rise_80 when v(out)=level_80 rise=1 from=20u to=24u
meas tran fall_80 when v(out)=level_80 fall=1 from=25u to=29u
meas tran fall_20 when v(out)=level_20 fall=1 from=25u to=29u
let slew_rise_v_us = 0.6*(rise_final - rise_start)/(rise_80 - rise_20)/1e6
let slew_fall_v_us = 0.6*(rise_final - fall_final)/(fall_20 - fall_80)/1e6

echo "out_rest = $&small_start"
echo "small_step_mv = $&small_step_mv"
echo "out_low = $&rise_start"
echo "out_high = $&rise_final"
if small_left_1mv gt 0
  echo "small_settle_1mv_ns = $&small_settle_1mv_ns"
else
  echo "small step never left its band, no settling time"
end
if small_left_pct gt 0
  echo "small_settle_pct_ns = $&small_settle_pct_ns"
else
  echo "small step never left its band, no settling time"
end
if rise_left_1mv gt 0
  echo "rise_settle_1mv_ns = $&rise_settle_1mv_ns"
else
  echo "rise step never left its band, no settling time"
end
if rise_left_pct gt 0
  echo "rise_settle_pct_ns = $&rise_settle_pct_ns"
else
  echo "rise step never left its band, no settling time"
end
if fall_left_1mv gt 0
  echo "fall_settle_1mv_ns = $&fall_settle_1mv_ns"
else
  echo "fall step never left its band, no settling time"
end
if fall_left_pct gt 0
  echo "fall_settle_pct_ns = $&fall_settle_pct_ns"
else
  echo "fall step never left its band, no settling time"
end
echo "slew_small_v_us = $&slew_small_v_us"
echo "slew_rise_v_us = $&slew_rise_v_us"
echo "slew_fall_v_us = $&slew_fall_v_us"
write step.raw v(out) v(source)
.endc
.end
