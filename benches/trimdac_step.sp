* preamp_trimdac alone: the step across the major carry, codes 15 to 16
.include $ROOT/ip/preamp_trimdac.spice

vsupply vdd 0 {vdd}
iidac 0 idac dc 1u

* load nodes held near the mirror's gate-source voltage
vload_diode load_diode 0 0.55
vload_out load_out 0 0.55

vtrim0 trim0 0 0
vtrim1 trim1 0 0
vtrim2 trim2 0 0
vtrim3 trim3 0 0
vtrim4 trim4 0 0

xdut vdd 0 idac trim0 trim1 trim2 trim3 trim4 load_diode load_out preamp_trimdac

.control
set num_threads=1

* current steered to load_out minus the current to load_diode, at codes 0, 15, 16 and 31
op
let high = v(vdd)
set vhigh = "$&high"
let difference = i(vload_diode) - i(vload_out)
set code_0 = "$&difference"

alter vtrim0 dc = $vhigh
alter vtrim1 dc = $vhigh
alter vtrim2 dc = $vhigh
alter vtrim3 dc = $vhigh
op
let difference = i(vload_diode) - i(vload_out)
set code_15 = "$&difference"

alter vtrim4 dc = $vhigh
op
let difference = i(vload_diode) - i(vload_out)
set code_31 = "$&difference"

alter vtrim0 dc = 0
alter vtrim1 dc = 0
alter vtrim2 dc = 0
alter vtrim3 dc = 0
op
let difference = i(vload_diode) - i(vload_out)
set code_16 = "$&difference"

* one LSB is the mean step over the whole range
let lsb_na = ({$code_31} - {$code_0}) / 31 * 1e9
let carry_step_na = ({$code_16} - {$code_15}) * 1e9
let carry_step_lsb = carry_step_na / lsb_na
print lsb_na carry_step_na carry_step_lsb
.endc
.end
