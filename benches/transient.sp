* preamp transient: power-up, then the input stepped over the full swing, at gain 10 and gain 20
.include $ROOT/ip/preamp_bias.spice
.include $ROOT/ip/preamp_ota.spice
.include $ROOT/ip/preamp_trimdac.spice
.include $ROOT/ip/preamp_divider.spice
.include $ROOT/ip/preamp.spice
.include $ROOT/benches/wiring.spice

* mode: 0 for gain 10, 1 for gain 20
.param gain20_on = 0

* supply ramp and trim code 16, pins following the supply
vdd vdd 0 pwl(0 0 2u {vdd})
vtrim_low trim_low 0 0
vtrim_high trim_high 0 pwl(0 0 2u {vdd})
vgain20 gain20 0 pwl(0 0 2u {gain20_on*vdd})

* bridge: rest at 0.45 V, then both ends of the input range with 20 ns edges
.param in_low = {0.45 - 0.05/(1 + gain20_on)}
.param in_high = {0.45 + 0.05/(1 + gain20_on)}
vsource source 0 pwl(0 0.45 30u 0.45 30.02u {in_low} 42u {in_low} 42.02u {in_high} 54u {in_high})
rsource source inp 1k

* reference through its 1 ohm port limit and the tap's own path to the pin
* At gain 20 the output rests at 0.90 V with ref at (20 x 0.45 - 0.90)/19.
.param ref_ohm=1
vref ref_source 0 {0.40 + gain20_on*0.026316}
rref ref_source ref {max(ref_ohm + strap_ohm + gain20_on*(strap_ohm_g20 - strap_ohm), 1u)}

xdut vdd 0 inp ref out trim_low trim_low trim_low trim_low trim_high gain20 preamp
xwiring 0 inp xdut.inn out xdut.itail xdut.iout xdut.idac xdut.load_diode xdut.load_out ref gain20 preamp_wiring
cload out 0 5p

* replica of M6 at the amplifier's node voltages, for its current without naming its devices
* Fourteen fingers of 26/1 um, as preamp_ota draws M6.
egate replica_gate 0 xdut.load_out 0 1
edrain replica_drain 0 out 0 1
vreplica replica_drain replica_in 0
xr1 replica_in replica_gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=26 L=1 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xr2 replica_in replica_gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=26 L=1 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xr3 replica_in replica_gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=26 L=1 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xr4 replica_in replica_gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=26 L=1 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xr5 replica_in replica_gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=26 L=1 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xr6 replica_in replica_gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=26 L=1 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xr7 replica_in replica_gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=26 L=1 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xr8 replica_in replica_gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=26 L=1 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xr9 replica_in replica_gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=26 L=1 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xr10 replica_in replica_gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=26 L=1 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xr11 replica_in replica_gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=26 L=1 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xr12 replica_in replica_gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=26 L=1 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xr13 replica_in replica_gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=26 L=1 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
xr14 replica_in replica_gate 0 0 sky130_fd_pr__nfet_01v8_lvt W=26 L=1 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58

.tran 5n 54u 0 20n
.control
set num_threads=1
save v(out) v(source) v(inp) i(vdd) i(vref) v(vdd) v(xdut.xota.tail) v(xdut.load_diode) v(xdut.load_out)
+ i(vreplica)

foreach gain 10 20
  if $gain eq 20
    alterparam gain20_on = 1
    reset
    set suffix = "_g20"
  else
    set suffix = ""
  end
  tran 5n 54u 0 20n

  * rest point
  meas tran idd avg i(vdd) from=26u to=29.9u
  meas tran out_rest avg v(out) from=26u to=29.9u
  let idd_ma = -idd*1000
  echo "idd_ma$suffix = $&idd_ma"
  echo "out_rest$suffix = $&out_rest"

  * settled levels
  meas tran out_low avg v(out) from=40u to=41.9u
  meas tran in_low avg v(source) from=40u to=41.9u
  meas tran out_high avg v(out) from=52u to=53.9u
  meas tran in_high avg v(source) from=52u to=53.9u
  let gain = (out_high - out_low)/(in_high - in_low)
  echo "gain$suffix = $&gain"
  echo "out_low$suffix = $&out_low"
  echo "out_high$suffix = $&out_high"

  * headroom of the pair and the tail
  meas tran tail_low avg v(xdut.xota.tail) from=40u to=41.9u
  meas tran tail_high avg v(xdut.xota.tail) from=52u to=53.9u
  meas tran diode_low avg v(xdut.load_diode) from=40u to=41.9u
  meas tran diode_high avg v(xdut.load_diode) from=52u to=53.9u
  meas tran mirror_low avg v(xdut.load_out) from=40u to=41.9u
  meas tran mirror_high avg v(xdut.load_out) from=52u to=53.9u
  let vsd_m1_low = tail_low - diode_low
  let vsd_m1_high = tail_high - diode_high
  let vsd_m2_low = tail_low - mirror_low
  let vsd_m2_high = tail_high - mirror_high
  let vsd_m5_low = v(vdd)[length(time)-1] - tail_low
  let vsd_m5_high = v(vdd)[length(time)-1] - tail_high
  echo "vsd_m1_low$suffix = $&vsd_m1_low"
  echo "vsd_m1_high$suffix = $&vsd_m1_high"
  echo "vsd_m2_low$suffix = $&vsd_m2_low"
  echo "vsd_m2_high$suffix = $&vsd_m2_high"
  echo "vsd_m5_low$suffix = $&vsd_m5_low"
  echo "vsd_m5_high$suffix = $&vsd_m5_high"

  * second-stage current at both ends of the swing, from the replica
  meas tran m6_low avg i(vreplica) from=40u to=41.9u
  meas tran m6_high avg i(vreplica) from=52u to=53.9u
  let m6_low_ua = m6_low*1e6
  let m6_high_ua = m6_high*1e6
  echo "m6_low_ua$suffix = $&m6_low_ua"
  echo "m6_high_ua$suffix = $&m6_high_ua"
end
.endc
.end
