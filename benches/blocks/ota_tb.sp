preamp_ota testbench: operating point, offset, loop gain, closed-loop bandwidth, input noise

* corner
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8

.include ../../ip/preamp_ota.spice
.param vin=0.45 iout_sink=10u

Vdd vdd 0 {vdd}
Xdut vdd 0 inp inn out itail iout load_diode load_out 0 preamp_ota

* bias and trim DAC at mid-code
Iitail itail 0 10u
Iiout iout 0 {iout_sink}
Idac_diode load_diode 0 0.65u
Idac_out load_out 0 0.65u

* bridge source, the 1 kohm kept out of the noise
Vsrc src 0 {vin} ac 0
Rsrc src inp 1k noisy=0

* ideal divider and reference
Rf out fb 1800
Rg fb ref 200
Rref ref refsrc 1
Vref refsrc 0 0.40
Cload out 0 5p

* Tian probe at inn, both sources idle outside the loop runs
Vprobe inn fb 0 ac 0
Iprobe 0 inn 0 ac 0

.control
set num_threads=1
let beta = 201/2001

* operating point at rest
op
let vdd_v = v(vdd)
let out_v = v(out)
let tail_v = v(xdut.tail)
let vsd_m1 = tail_v - v(load_diode)
let vsd_m2 = tail_v - v(load_out)
let vsd_m5 = vdd_v - tail_v
let load_diode_v = v(load_diode)
let load_out_v = v(load_out)
let i_m6_ua = 10*@m.xdut.xm6_1.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
let i_m7_ua = abs(14*@m.xdut.xm7_1.msky130_fd_pr__pfet_01v8[id])*1e6
let gm1_ms = 8*@m.xdut.xm1_1.msky130_fd_pr__pfet_01v8_lvt[gm]*1e3
let gm3_ms = 4*@m.xdut.xm3_1.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
let gm6_ms = 10*@m.xdut.xm6_1.msky130_fd_pr__nfet_01v8_lvt[gm]*1e3
let amp_offset_uv = (v(inp) - v(inn))*1e6
let idd_ma = -i(vdd)*1e3
print out_v vsd_m1 vsd_m2 vsd_m5 load_diode_v load_out_v i_m6_ua i_m7_ua gm1_ms gm3_ms gm6_ms amp_offset_uv idd_ma

* offset as the tester sees it, gain between 0.44 and 0.46 V
dc vsrc 0.44 0.46 0.01
let gain = (v(out)[2] - v(out)[0])/0.02
let sys_offset_uv = (v(out)[1] - 0.90)/gain*1e6
let ideal_out = 0.45 + 1800*(0.45 - 0.40)/201
let ideal_offset_uv = (ideal_out - 0.90)/gain*1e6
print gain sys_offset_uv ideal_offset_uv

* closed loop from the source
alter vsrc acmag=1
ac dec 20 1k 1g
let cl_db = db(v(out))
let cl0_db = cl_db[0]
meas ac bw_hz when cl_db=cl0_db-3 fall=1
let bw_mhz = bw_hz/1e6
print cl0_db bw_mhz
alter vsrc acmag=0

* input noise, source resistor noiseless
noise v(out) vsrc dec 10 1k 1meg
setplot previous
let en_1k_nv = inoise_spectrum[0]*1e9
let en_100k_nv = inoise_spectrum[20]*1e9
print en_1k_nv en_100k_nv
setplot const

* loop gain by Tian's probe: at rest, inp 0.40 V, inp 0.50 V, and inp 0.50 V with M6 starved
let cases_vin = vector(4)
let cases_vin[0] = 0.45
let cases_vin[1] = 0.40
let cases_vin[2] = 0.50
let cases_vin[3] = 0.50
let cases_iout = vector(4)
let cases_iout[0] = 10e-6
let cases_iout[1] = 10e-6
let cases_iout[2] = 10e-6
let cases_iout[3] = 7.9e-6
let k = 0
foreach name rest low high starved
  let vcase = cases_vin[k]
  let icase = cases_iout[k]
  alterparam vin = $&vcase
  alterparam iout_sink = $&icase
  reset
  op
  let h_out = v(out)
  let h_tail = v(xdut.tail)
  let h_margin = h_tail - v(load_diode)
  if h_tail - v(load_out) lt h_margin
    let h_margin = h_tail - v(load_out)
  end
  let h_vsd_m5 = v(vdd) - h_tail
  let h_vsd_m7 = v(vdd) - h_out
  let h_m6 = 10*@m.xdut.xm6_1.msky130_fd_pr__nfet_01v8_lvt[id]*1e6
  let h_m7 = abs(14*@m.xdut.xm7_1.msky130_fd_pr__pfet_01v8[id])*1e6
  let h_vsd_m1 = h_tail - v(load_diode)
  let h_vsd_m2 = h_tail - v(load_out)
  echo "vin_$name = $&vcase"
  echo "out_v_$name = $&h_out"
  echo "vsd_m1_$name = $&h_vsd_m1"
  echo "vsd_m2_$name = $&h_vsd_m2"
  echo "vsd_m5_$name = $&h_vsd_m5"
  echo "load_margin_v_$name = $&h_margin"
  echo "vsd_m7_$name = $&h_vsd_m7"
  echo "i_m6_ua_$name = $&h_m6"
  echo "i_m7_ua_$name = $&h_m7"
  if k eq 0
    set m7_rest = "$&h_m7"
  end
  if k eq 2
    let m7_loss_pct = 100*(1 - h_m7/$m7_rest)
    echo "m7_loss_pct = $&m7_loss_pct"
  end

  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 20 1 1g
  let tv = -v(fb)/v(inn)
  set voltage_run = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 20 1 1g
  let ti = i(vprobe)/(1 - i(vprobe))
  let tl = ({$voltage_run}.tv*ti - 1)/(2 + {$voltage_run}.tv + ti)
  let tl_db = db(tl)
  let tl_deg = cph(tl)*180/pi
  meas ac fc_hz when tl_db=0 fall=1
  meas ac ph_fc find tl_deg at=fc_hz
  let pm = 180 + ph_fc
  let a0 = tl_db[0] - db(beta)
  let fc = fc_hz/1e6
  alter iprobe acmag=0
  echo "a0_db_$name = $&a0"
  echo "fc_mhz_$name = $&fc"
  echo "pm_deg_$name = $&pm"
  let k = k + 1
end
.endc
.end
