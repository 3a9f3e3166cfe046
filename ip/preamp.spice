* preamp: bridge preamplifier top level, included by the testbenches
* The wiring between the blocks comes from the drawn top's extraction (benches/wiring.spice).

.subckt preamp vdd vss inp ref out trim0 trim1 trim2 trim3 trim4 gain20
xbias vdd vss itail iout idac preamp_bias
xota vdd vss inp inn out itail iout load_diode load_out gain20 preamp_ota
xtrim vdd vss idac trim0 trim1 trim2 trim3 trim4 load_diode load_out preamp_trimdac
xdivider vdd vss out inn ref gain20 preamp_divider
.ends preamp
