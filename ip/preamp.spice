* preamp: bridge preamplifier top level, included by the testbenches
* The wiring between the blocks comes from the drawn top's extraction (benches/wiring.spice).

.subckt preamp vdd vss inp ref out trim0 trim1 trim2 trim3 trim4
xbias vdd vss itail iout idac preamp_bias
xota vdd vss inp fb out itail iout load_diode load_out preamp_ota
xtrim vdd vss idac trim0 trim1 trim2 trim3 trim4 load_diode load_out preamp_trimdac
xdivider out fb ref vss preamp_divider
.ends preamp
