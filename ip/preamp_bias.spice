* Bias reference for the bridge preamplifier

.subckt preamp_bias vdd vss itail iout idac

* beta-multiplier core
* MN1 in weak inversion near 2 uA, L=4 for mirror accuracy
XMN1 nb nb vss vss sky130_fd_pr__nfet_01v8 W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* K = 8 as eight copies of MN1, four either side of it
XMN2_1 pb nb rs vss sky130_fd_pr__nfet_01v8 W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_2 pb nb rs vss sky130_fd_pr__nfet_01v8 W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_3 pb nb rs vss sky130_fd_pr__nfet_01v8 W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_4 pb nb rs vss sky130_fd_pr__nfet_01v8 W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_5 pb nb rs vss sky130_fd_pr__nfet_01v8 W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_6 pb nb rs vss sky130_fd_pr__nfet_01v8 W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_7 pb nb rs vss sky130_fd_pr__nfet_01v8 W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMN2_8 pb nb rs vss sky130_fd_pr__nfet_01v8 W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* n UT ln K / R1 gives about 2 uA at tt
XR1 rs vss vss sky130_fd_pr__res_high_po W=0.35 L=41
* lvt mirror in 0.4 uA unit fingers, reused for every copy of the core current.
* A pfet_01v8 mirror here kept the core from running fully below about 1.6 V at ss_cold
XMP1_1 nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1_2 nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1_3 nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1_4 nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP1_5 nb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2_1 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2_2 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2_3 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2_4 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP2_5 pb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up
* weak pull-up, about 0.1 uA.
* W=0.5 because the W=0.42 L=20 bin fails its parameter check at ss
XMSU1 sua vss vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSU2 sub vss sua vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSU3 su vss sub vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pull-down copies the core current, well above the pull-up once the core runs
XMSD su nb vss vss sky130_fd_pr__nfet_01v8 W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* Kept weak so that it cannot tie pb to nb and hold the core at low current, as a W=1 L=1 device did at ss_cold
XMS pb su nb vss sky130_fd_pr__nfet_01v8 W=0.5 L=4 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* Vgs/R branch
* 0.8 uA into MA
XMP3_1 y pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP3_2 y pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* short channel keeps the gate load on x small, so the MA-MB loop does not ring
XMA y x vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* follower, wide for a low Vgs so that y stays 0.3 V under vdd at ss_cold
XMB_1 z y x vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB_2 z y x vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB_3 z y x vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMB_4 z y x vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* about 280 kohm, Vgs(MA)/R2 near 1.9 uA
XR2A x r2a vss sky130_fd_pr__res_high_po W=0.35 L=70
XR2B r2a r2b vss sky130_fd_pr__res_high_po W=0.35 L=70
XR2C r2b r2c vss sky130_fd_pr__res_high_po W=0.35 L=70
XR2D r2c vss vss sky130_fd_pr__res_high_po W=0.35 L=70
* lvt diode, because a pfet_01v8 diode would put z below x at ss_cold
XMPV_1 z z vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPV_2 z z vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPV_3 z z vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPV_4 z z vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPV_5 z z vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* flat current, 0.8 uA core copy plus 1.9 uA Vgs/R copy
* ratio set for iout times R flat over -40 to 85 C
XMP4_1 f pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP4_2 f pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPV4_1 f z vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPV4_2 f z vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPV4_3 f z vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPV4_4 f z vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPV4_5 f z vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
* L=16 for output resistance. MF, MO, MTD and MT share one 4/16 um unit, so both
* sides of each mirror sit in one bin
XMF_1 f f vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF_2 f f vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMF_3 f f vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* tail reference, 2 uA core copy
XMP5_1 tb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP5_2 tb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP5_3 tb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP5_4 tb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMP5_5 tb pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMTD_1 tb tb vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMTD_2 tb tb vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* outputs
* itail, 5 x MTD
XMT_1 itail tb vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT_2 itail tb vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT_3 itail tb vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT_4 itail tb vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT_5 itail tb vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT_6 itail tb vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT_7 itail tb vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT_8 itail tb vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT_9 itail tb vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMT_10 itail tb vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* iout, 11/3 x MF
XMO_1 iout f vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_2 iout f vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_3 iout f vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_4 iout f vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_5 iout f vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_6 iout f vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_7 iout f vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_8 iout f vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_9 iout f vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_10 iout f vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMO_11 iout f vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* idac, the flat current's two parts in the same 2:5 ratio as MP4 and MPV4, scaled to 1 uA.
* One 1.2/6.3 um unit for both, in the 2/4 um unit's bin
XMDP_1 idac pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=6.3 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMDP_2 idac pb vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=6.3 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMDV_1 idac z vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=6.3 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMDV_2 idac z vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=6.3 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMDV_3 idac z vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=6.3 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMDV_4 idac z vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=6.3 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98
XMDV_5 idac z vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1.2 L=6.3 nf=1 ad=0.348 as=0.348 pd=2.98 ps=2.98

* row-end dummies of the core row, the long-L rows and the PMOS rows, and of the resistor stack
XDN_1 vss vss vss vss sky130_fd_pr__nfet_01v8 W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDN_2 vss vss vss vss sky130_fd_pr__nfet_01v8 W=10 L=4 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XDL_1 vss vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDL_2 vss vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDL_3 vss vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDL_4 vss vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDL_5 vss vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDL_6 vss vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDL_7 vss vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDL_8 vss vss vss vss sky130_fd_pr__nfet_01v8 W=4 L=16 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XDP_1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP_2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP_3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XDP_4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRD_1 vss vss vss sky130_fd_pr__res_high_po W=0.35 L=70
XRD_2 vss vss vss sky130_fd_pr__res_high_po W=0.35 L=70

.ends preamp_bias
