* preamp_ota: two-stage Miller amplifier of the bridge preamplifier, one instance a drawn finger
.subckt preamp_ota vdd vss inp inn out itail iout load_diode load_out gain20

* input pair, n-well on vdd, rows ABBA over BAAB, two fingers a unit
* 300/4 um a side: 1200 um2 for offset and flicker, gm/ID near 13 at 35 uA
XM1_1 load_diode inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=37.5 L=4 nf=1 ad=10.875 as=10.875 pd=75.58 ps=75.58
XM1_2 load_diode inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=37.5 L=4 nf=1 ad=10.875 as=10.875 pd=75.58 ps=75.58
XM1_3 load_diode inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=37.5 L=4 nf=1 ad=10.875 as=10.875 pd=75.58 ps=75.58
XM1_4 load_diode inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=37.5 L=4 nf=1 ad=10.875 as=10.875 pd=75.58 ps=75.58
XM1_5 load_diode inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=37.5 L=4 nf=1 ad=10.875 as=10.875 pd=75.58 ps=75.58
XM1_6 load_diode inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=37.5 L=4 nf=1 ad=10.875 as=10.875 pd=75.58 ps=75.58
XM1_7 load_diode inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=37.5 L=4 nf=1 ad=10.875 as=10.875 pd=75.58 ps=75.58
XM1_8 load_diode inn tail vdd sky130_fd_pr__pfet_01v8_lvt W=37.5 L=4 nf=1 ad=10.875 as=10.875 pd=75.58 ps=75.58
XM2_1 load_out inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=37.5 L=4 nf=1 ad=10.875 as=10.875 pd=75.58 ps=75.58
XM2_2 load_out inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=37.5 L=4 nf=1 ad=10.875 as=10.875 pd=75.58 ps=75.58
XM2_3 load_out inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=37.5 L=4 nf=1 ad=10.875 as=10.875 pd=75.58 ps=75.58
XM2_4 load_out inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=37.5 L=4 nf=1 ad=10.875 as=10.875 pd=75.58 ps=75.58
XM2_5 load_out inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=37.5 L=4 nf=1 ad=10.875 as=10.875 pd=75.58 ps=75.58
XM2_6 load_out inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=37.5 L=4 nf=1 ad=10.875 as=10.875 pd=75.58 ps=75.58
XM2_7 load_out inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=37.5 L=4 nf=1 ad=10.875 as=10.875 pd=75.58 ps=75.58
XM2_8 load_out inp tail vdd sky130_fd_pr__pfet_01v8_lvt W=37.5 L=4 nf=1 ad=10.875 as=10.875 pd=75.58 ps=75.58
* row-end dummies, shorted to vdd
XDP_1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=37.5 L=4 nf=1 ad=10.875 as=10.875 pd=75.58 ps=75.58
XDP_2 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=37.5 L=4 nf=1 ad=10.875 as=10.875 pd=75.58 ps=75.58
XDP_3 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=37.5 L=4 nf=1 ad=10.875 as=10.875 pd=75.58 ps=75.58
XDP_4 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8_lvt W=37.5 L=4 nf=1 ad=10.875 as=10.875 pd=75.58 ps=75.58

* mirror, interdigitated ABBA
* 56/4 um a side at gm/ID 12.5, close to M6, so that Vgs3 tracks Vgs6 over temperature
XM3_1 s3 load_diode vss vss sky130_fd_pr__nfet_01v8_lvt W=14 L=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM3_2 s3 load_diode vss vss sky130_fd_pr__nfet_01v8_lvt W=14 L=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM3_3 s3 load_diode vss vss sky130_fd_pr__nfet_01v8_lvt W=14 L=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM3_4 s3 load_diode vss vss sky130_fd_pr__nfet_01v8_lvt W=14 L=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM4_1 s4 load_diode vss vss sky130_fd_pr__nfet_01v8_lvt W=14 L=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM4_2 s4 load_diode vss vss sky130_fd_pr__nfet_01v8_lvt W=14 L=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM4_3 s4 load_diode vss vss sky130_fd_pr__nfet_01v8_lvt W=14 L=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XM4_4 s4 load_diode vss vss sky130_fd_pr__nfet_01v8_lvt W=14 L=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
* dummies at the row ends and either side of the centre tap, shorted to vss
XDN_1 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=14 L=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XDN_2 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=14 L=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XDN_3 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=14 L=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58
XDN_4 vss vss vss vss sky130_fd_pr__nfet_01v8_lvt W=14 L=4 nf=1 ad=4.06 as=4.06 pd=28.58 ps=28.58

* mirror cascodes
* keep the mirror's drains equal, so gds4 leaves the first stage's gain
XM3C_1 load_diode vbc s3 vss sky130_fd_pr__nfet_01v8_lvt W=10.25 L=1 nf=1 ad=2.9725 as=2.9725 pd=21.08 ps=21.08
XM3C_2 load_diode vbc s3 vss sky130_fd_pr__nfet_01v8_lvt W=10.25 L=1 nf=1 ad=2.9725 as=2.9725 pd=21.08 ps=21.08
XM4C_1 load_out vbc s4 vss sky130_fd_pr__nfet_01v8_lvt W=10.25 L=1 nf=1 ad=2.9725 as=2.9725 pd=21.08 ps=21.08
XM4C_2 load_out vbc s4 vss sky130_fd_pr__nfet_01v8_lvt W=10.25 L=1 nf=1 ad=2.9725 as=2.9725 pd=21.08 ps=21.08

* cascode bias
* M10 at about half the cascode's density, M11 in triode; s3 and s4 rest near 0.2 V
XM10 vbc vbc s10 vss sky130_fd_pr__nfet_01v8_lvt W=10.5 L=1 nf=1 ad=3.045 as=3.045 pd=21.58 ps=21.58
XM11 s10 vbc vss vss sky130_fd_pr__nfet_01v8_lvt W=3 L=4 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58

* tail and its diode, 10 uA units of two fingers
XM8_1 itail itail vdd vdd sky130_fd_pr__pfet_01v8 W=25.5 L=2 nf=1 ad=7.395 as=7.395 pd=51.58 ps=51.58
XM8_2 itail itail vdd vdd sky130_fd_pr__pfet_01v8 W=25.5 L=2 nf=1 ad=7.395 as=7.395 pd=51.58 ps=51.58
* seven units, 70 uA
XM5_1 tail itail vdd vdd sky130_fd_pr__pfet_01v8 W=25.5 L=2 nf=1 ad=7.395 as=7.395 pd=51.58 ps=51.58
XM5_2 tail itail vdd vdd sky130_fd_pr__pfet_01v8 W=25.5 L=2 nf=1 ad=7.395 as=7.395 pd=51.58 ps=51.58
XM5_3 tail itail vdd vdd sky130_fd_pr__pfet_01v8 W=25.5 L=2 nf=1 ad=7.395 as=7.395 pd=51.58 ps=51.58
XM5_4 tail itail vdd vdd sky130_fd_pr__pfet_01v8 W=25.5 L=2 nf=1 ad=7.395 as=7.395 pd=51.58 ps=51.58
XM5_5 tail itail vdd vdd sky130_fd_pr__pfet_01v8 W=25.5 L=2 nf=1 ad=7.395 as=7.395 pd=51.58 ps=51.58
XM5_6 tail itail vdd vdd sky130_fd_pr__pfet_01v8 W=25.5 L=2 nf=1 ad=7.395 as=7.395 pd=51.58 ps=51.58
XM5_7 tail itail vdd vdd sky130_fd_pr__pfet_01v8 W=25.5 L=2 nf=1 ad=7.395 as=7.395 pd=51.58 ps=51.58
XM5_8 tail itail vdd vdd sky130_fd_pr__pfet_01v8 W=25.5 L=2 nf=1 ad=7.395 as=7.395 pd=51.58 ps=51.58
XM5_9 tail itail vdd vdd sky130_fd_pr__pfet_01v8 W=25.5 L=2 nf=1 ad=7.395 as=7.395 pd=51.58 ps=51.58
XM5_10 tail itail vdd vdd sky130_fd_pr__pfet_01v8 W=25.5 L=2 nf=1 ad=7.395 as=7.395 pd=51.58 ps=51.58
XM5_11 tail itail vdd vdd sky130_fd_pr__pfet_01v8 W=25.5 L=2 nf=1 ad=7.395 as=7.395 pd=51.58 ps=51.58
XM5_12 tail itail vdd vdd sky130_fd_pr__pfet_01v8 W=25.5 L=2 nf=1 ad=7.395 as=7.395 pd=51.58 ps=51.58
XM5_13 tail itail vdd vdd sky130_fd_pr__pfet_01v8 W=25.5 L=2 nf=1 ad=7.395 as=7.395 pd=51.58 ps=51.58
XM5_14 tail itail vdd vdd sky130_fd_pr__pfet_01v8 W=25.5 L=2 nf=1 ad=7.395 as=7.395 pd=51.58 ps=51.58
* one unit into the cascode bias
XM12_1 vbc itail vdd vdd sky130_fd_pr__pfet_01v8 W=25.5 L=2 nf=1 ad=7.395 as=7.395 pd=51.58 ps=51.58
XM12_2 vbc itail vdd vdd sky130_fd_pr__pfet_01v8 W=25.5 L=2 nf=1 ad=7.395 as=7.395 pd=51.58 ps=51.58

* second stage
* 364/1 um at 0.45 mA: gm/ID near 15 for gain into the divider, and a load_out low enough
* to leave M2 its Vsd at fs, 85 C, 1.62 V
XM6_1 out load_out vss vss sky130_fd_pr__nfet_01v8_lvt W=26 L=1 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
XM6_2 out load_out vss vss sky130_fd_pr__nfet_01v8_lvt W=26 L=1 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
XM6_3 out load_out vss vss sky130_fd_pr__nfet_01v8_lvt W=26 L=1 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
XM6_4 out load_out vss vss sky130_fd_pr__nfet_01v8_lvt W=26 L=1 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
XM6_5 out load_out vss vss sky130_fd_pr__nfet_01v8_lvt W=26 L=1 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
XM6_6 out load_out vss vss sky130_fd_pr__nfet_01v8_lvt W=26 L=1 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
XM6_7 out load_out vss vss sky130_fd_pr__nfet_01v8_lvt W=26 L=1 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
XM6_8 out load_out vss vss sky130_fd_pr__nfet_01v8_lvt W=26 L=1 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
XM6_9 out load_out vss vss sky130_fd_pr__nfet_01v8_lvt W=26 L=1 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
XM6_10 out load_out vss vss sky130_fd_pr__nfet_01v8_lvt W=26 L=1 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
XM6_11 out load_out vss vss sky130_fd_pr__nfet_01v8_lvt W=26 L=1 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
XM6_12 out load_out vss vss sky130_fd_pr__nfet_01v8_lvt W=26 L=1 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
XM6_13 out load_out vss vss sky130_fd_pr__nfet_01v8_lvt W=26 L=1 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
XM6_14 out load_out vss vss sky130_fd_pr__nfet_01v8_lvt W=26 L=1 nf=1 ad=7.54 as=7.54 pd=52.58 ps=52.58
XM9 iout iout vdd vdd sky130_fd_pr__pfet_01v8 W=18.6 L=1 nf=1 ad=5.394 as=5.394 pd=37.78 ps=37.78
* 1358/1 um for 0.70 mA
XM7_1 out iout vdd vdd sky130_fd_pr__pfet_01v8 W=97 L=1 nf=1 ad=28.13 as=28.13 pd=194.58 ps=194.58
XM7_2 out iout vdd vdd sky130_fd_pr__pfet_01v8 W=97 L=1 nf=1 ad=28.13 as=28.13 pd=194.58 ps=194.58
XM7_3 out iout vdd vdd sky130_fd_pr__pfet_01v8 W=97 L=1 nf=1 ad=28.13 as=28.13 pd=194.58 ps=194.58
XM7_4 out iout vdd vdd sky130_fd_pr__pfet_01v8 W=97 L=1 nf=1 ad=28.13 as=28.13 pd=194.58 ps=194.58
XM7_5 out iout vdd vdd sky130_fd_pr__pfet_01v8 W=97 L=1 nf=1 ad=28.13 as=28.13 pd=194.58 ps=194.58
XM7_6 out iout vdd vdd sky130_fd_pr__pfet_01v8 W=97 L=1 nf=1 ad=28.13 as=28.13 pd=194.58 ps=194.58
XM7_7 out iout vdd vdd sky130_fd_pr__pfet_01v8 W=97 L=1 nf=1 ad=28.13 as=28.13 pd=194.58 ps=194.58
XM7_8 out iout vdd vdd sky130_fd_pr__pfet_01v8 W=97 L=1 nf=1 ad=28.13 as=28.13 pd=194.58 ps=194.58
XM7_9 out iout vdd vdd sky130_fd_pr__pfet_01v8 W=97 L=1 nf=1 ad=28.13 as=28.13 pd=194.58 ps=194.58
XM7_10 out iout vdd vdd sky130_fd_pr__pfet_01v8 W=97 L=1 nf=1 ad=28.13 as=28.13 pd=194.58 ps=194.58
XM7_11 out iout vdd vdd sky130_fd_pr__pfet_01v8 W=97 L=1 nf=1 ad=28.13 as=28.13 pd=194.58 ps=194.58
XM7_12 out iout vdd vdd sky130_fd_pr__pfet_01v8 W=97 L=1 nf=1 ad=28.13 as=28.13 pd=194.58 ps=194.58
XM7_13 out iout vdd vdd sky130_fd_pr__pfet_01v8 W=97 L=1 nf=1 ad=28.13 as=28.13 pd=194.58 ps=194.58
XM7_14 out iout vdd vdd sky130_fd_pr__pfet_01v8 W=97 L=1 nf=1 ad=28.13 as=28.13 pd=194.58 ps=194.58

* compensation in two halves, bottom plates on out
* The crossover beta gm1/Cc stays put at gain 20 only if Cc halves with beta.
XCc1 load_out out sky130_fd_pr__cap_mim_m3_1 W=22 L=11
XCc2 cc_half out sky130_fd_pr__cap_mim_m3_1 W=22 L=11

* switch of the second half, on its load_out side where an NMOS has gate drive
* 20/0.5 um: its zero with the half stays above 600 MHz at the bottom of the swing
XSC_1 load_out gain10 cc_half vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSC_2 load_out gain10 cc_half vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSC_3 load_out gain10 cc_half vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
XSC_4 load_out gain10 cc_half vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* loose plate held at vss while the half is out
XSH cc_half gain20 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* switch gate drive
XIP gain10 gain20 vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XIN gain10 gain20 vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends preamp_ota
