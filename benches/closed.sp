* preamp closed-loop bandwidth from a 1 kohm source into 5 pF, both gains
.include $ROOT/ip/preamp_bias.spice
.include $ROOT/ip/preamp_ota.spice
.include $ROOT/ip/preamp_trimdac.spice
.include $ROOT/ip/preamp_divider.spice
.include $ROOT/ip/preamp.spice
.include $ROOT/benches/wiring.spice

* mode: 0 for gain 10, 1 for gain 20
.param gain20_on = 0

vdd vdd 0 {vdd}
vlow trim_low 0 0
vhigh trim_high 0 {vdd}
vgain20 gain20 0 {gain20_on*vdd}
vsource source 0 dc 0.45 ac 1
rsource source inp 1k
vref ref_source 0 {0.40 + gain20_on*0.026316}
rref ref_source ref {1 + strap_ohm + gain20_on*(strap_ohm_g20 - strap_ohm)}
xdut vdd 0 inp ref out trim_low trim_low trim_low trim_low trim_high gain20 preamp
xwiring 0 inp xdut.inn out xdut.itail xdut.iout xdut.idac xdut.load_diode xdut.load_out ref gain20 preamp_wiring
cload out 0 5p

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
    echo "operating point off its rest level, bandwidth withheld"
    quit 1
  end

  ac dec 40 10 1g
  let gain_db = vdb(out)
  let low_db = gain_db[0]
  let edge_db = low_db - 3
  let peak_db = vecmax(gain_db) - low_db
  meas ac bandwidth when gain_db=edge_db fall=last
  let bw_mhz = bandwidth/1e6
  echo "bw_mhz$suffix = $&bw_mhz"
  echo "low_gain_db$suffix = $&low_db"
  echo "peaking_db$suffix = $&peak_db"
end
.endc
.end
