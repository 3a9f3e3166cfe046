* preamp_divider, gain-of-10 feedback divider
.subckt preamp_divider out fb ref vss

* Rf, three units in series
* 600 ohm units, W 5.73 keeps 0.61 mA at 0.11 mA/um and the self-heating small
XRf1 out rf_link1 vss sky130_fd_pr__res_high_po W=5.73 L=9.3
XRf2 rf_link1 rf_link2 vss sky130_fd_pr__res_high_po W=5.73 L=9.3
XRf3 rf_link2 fb vss sky130_fd_pr__res_high_po W=5.73 L=9.3

* Rg, three units in parallel
* Same unit as Rf, so 9:1 rests on matching and the heads cancel in the ratio.
* The strap from Rg to ref must stay under 0.2 ohm, because every ohm in series
* with Rg takes 0.45% off the gain.
XRg1 fb ref vss sky130_fd_pr__res_high_po W=5.73 L=9.3
XRg2 fb ref vss sky130_fd_pr__res_high_po W=5.73 L=9.3
XRg3 fb ref vss sky130_fd_pr__res_high_po W=5.73 L=9.3

* dummy units at the row's ends, both ends on vss
XRd1 vss vss vss sky130_fd_pr__res_high_po W=5.73 L=9.3
XRd2 vss vss vss sky130_fd_pr__res_high_po W=5.73 L=9.3
.ends preamp_divider
