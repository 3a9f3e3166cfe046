* preamp loop gain: Tian's probe between the divider's tap switch and the inverting input, both gains
.include $ROOT/ip/preamp_bias.spice
.include $ROOT/ip/preamp_ota.spice
.include $ROOT/ip/preamp_trimdac.spice
.include $ROOT/ip/preamp_divider.spice
.include $ROOT/benches/wiring.spice

* mode: 0 for gain 10, 1 for gain 20
.param gain20_on = 0

vdd vdd 0 {vdd}
vlow trim_low 0 0
vhigh trim_high 0 {vdd}
vgain20 gain20 0 {gain20_on*vdd}
vsource source 0 dc 0.45 ac 0
rsource source inp 1k
vref ref_source 0 {0.40 + gain20_on*0.026316}
rref ref_source ref {1 + strap_ohm + gain20_on*(strap_ohm_g20 - strap_ohm)}
cload out 0 5p

* leaves wired as in the top level
xbias vdd 0 itail iout idac preamp_bias
xota vdd 0 inp inn out itail iout load_diode load_out gain20 preamp_ota
xtrim vdd 0 idac trim_low trim_low trim_low trim_low trim_high load_diode load_out preamp_trimdac
xdivider vdd 0 out tap ref gain20 preamp_divider
xwiring 0 inp tap out itail iout idac load_diode load_out ref gain20 preamp_wiring

* probe
vprobe inn tap dc 0 ac 0
iprobe 0 inn dc 0 ac 0

.control
set num_threads=1
foreach gain 10 20
  if $gain eq 20
    alterparam gain20_on = 1
    reset
    set suffix = "_g20"
  else
    set suffix = ""
  end

  op
  let out_op = v(out)
  echo "out_op$suffix = $&out_op"
  if abs(out_op - 0.9) gt 0.05
    echo "operating point off its rest level, loop figures withheld"
    quit 1
  end

  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 20 1 1g
  set voltage_plot = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 20 1 1g
  set current_plot = $curplot

  let v1 = {$voltage_plot}.v(inn)
  let i1 = {$voltage_plot}.i(vprobe)
  let v2 = {$current_plot}.v(inn)
  let i2 = {$current_plot}.i(vprobe)
  let loop = -1/(1 - 1/(2*(i1*v2 - v1*i2) + v1 + i2))
  let loop_db = db(loop)
  let loop_deg = 180*cph(loop)/pi
  meas ac crossover when loop_db=0 fall=1
  meas ac phase_at_crossover find loop_deg at=crossover
  let pm_deg = 180 + phase_at_crossover
  let crossover_mhz = crossover/1e6
  let open_loop = {$voltage_plot}.v(out)/({$voltage_plot}.v(inp) - {$voltage_plot}.v(inn))
  let a0_db = db(open_loop[0])
  let t0_db = loop_db[0]
  echo "pm_deg$suffix = $&pm_deg"
  echo "crossover_mhz$suffix = $&crossover_mhz"
  echo "a0_db$suffix = $&a0_db"
  echo "loop_dc_db$suffix = $&t0_db"
  alter vprobe acmag=0
  alter iprobe acmag=0
end
.endc
.end
