* preamp_divider, feedback divider with a gain-10 and a gain-20 tap
.subckt preamp_divider vdd vss out inn ref gain20

* Rf, three units in series, out to tap10
* 600 ohm units, W 5.73 keeps 0.61 mA at 0.11 mA/um and the self-heating small
XRf1 out rf_link1 vss sky130_fd_pr__res_high_po W=5.73 L=9.3
XRf2 rf_link1 rf_link2 vss sky130_fd_pr__res_high_po W=5.73 L=9.3
XRf3 rf_link2 tap10 vss sky130_fd_pr__res_high_po W=5.73 L=9.3

* Rm, six units in parallel, tap10 to tap20
* Same unit throughout, so both ratios rest on matching and the heads cancel.
XRm1 tap10 tap20 vss sky130_fd_pr__res_high_po W=5.73 L=9.3
XRm2 tap10 tap20 vss sky130_fd_pr__res_high_po W=5.73 L=9.3
XRm3 tap10 tap20 vss sky130_fd_pr__res_high_po W=5.73 L=9.3
XRm4 tap10 tap20 vss sky130_fd_pr__res_high_po W=5.73 L=9.3
XRm5 tap10 tap20 vss sky130_fd_pr__res_high_po W=5.73 L=9.3
XRm6 tap10 tap20 vss sky130_fd_pr__res_high_po W=5.73 L=9.3

* Rg, six units in parallel, tap20 to ref
* Every ohm between tap20 and ref takes 0.45 % off the gain at gain 10 and 0.94 % at gain 20,
* so the strap to ref stays under 0.2 ohm.
XRg1 tap20 ref vss sky130_fd_pr__res_high_po W=5.73 L=9.3
XRg2 tap20 ref vss sky130_fd_pr__res_high_po W=5.73 L=9.3
XRg3 tap20 ref vss sky130_fd_pr__res_high_po W=5.73 L=9.3
XRg4 tap20 ref vss sky130_fd_pr__res_high_po W=5.73 L=9.3
XRg5 tap20 ref vss sky130_fd_pr__res_high_po W=5.73 L=9.3
XRg6 tap20 ref vss sky130_fd_pr__res_high_po W=5.73 L=9.3

* dummy units at the row's ends, both ends on vss
XRd1 vss vss vss sky130_fd_pr__res_high_po W=5.73 L=9.3
XRd2 vss vss vss sky130_fd_pr__res_high_po W=5.73 L=9.3

* tap switches, inn carries no DC
* 30/0.15 um in four fingers: 20 um reads 100 ohm at ss_cold (1.62 V, -40 C, tap at 0.50 V), 30 um
* reads 64 ohm there and 78 ohm once its contacts and strips are extracted, against 100 ohm at most
XS10_1 inn gain10 tap10 vss sky130_fd_pr__nfet_01v8 W=7.5 L=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XS10_2 inn gain10 tap10 vss sky130_fd_pr__nfet_01v8 W=7.5 L=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XS10_3 inn gain10 tap10 vss sky130_fd_pr__nfet_01v8 W=7.5 L=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XS10_4 inn gain10 tap10 vss sky130_fd_pr__nfet_01v8 W=7.5 L=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XS20_1 inn gain20 tap20 vss sky130_fd_pr__nfet_01v8 W=7.5 L=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XS20_2 inn gain20 tap20 vss sky130_fd_pr__nfet_01v8 W=7.5 L=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XS20_3 inn gain20 tap20 vss sky130_fd_pr__nfet_01v8 W=7.5 L=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58
XS20_4 inn gain20 tap20 vss sky130_fd_pr__nfet_01v8 W=7.5 L=0.15 nf=1 ad=2.175 as=2.175 pd=15.58 ps=15.58

* inverter for the gain-10 switch's gate, static, so minimum length and a small width
XIP gain10 gain20 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN gain10 gain20 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends preamp_divider
