# Bias: start from the zero-current state

The start-up fault (MS with its gate on vss) was said to fail the startup row at every corner and both ramps. On the schematics it does not. During a supply ramp the junction leakage and the ramp's own coupling start the beta multiplier without help at several corners, so the ramp benches cannot show whether the start-up device works there. At ff_hot, fs_hot and fs_hot_rhigh the faulty macro still settles 15 to 16 us after the 1 us ramp and passes the 20 us row.

`benches/startup_zero.sp` starts the whole macro with the supply already up and the reference held off by initial conditions: pb at vdd, nb, rs and su at 0, and the Vgs/R branch dark (y and x at 0, z at vdd). Without uic these values hold only for the operating point, and ngspice lets them go at t = 0. The bench prints the core resistor voltage and the gate voltages at the first time point, and voids the run unless they show the held state and the output starts outside its band. A copy of the bench without the initial conditions reads 80.6 mV on the core resistor at the first point and is refused, so the guard works.

Settling from release to within 20 mV of 0.90 V, at gain 10 on the schematics (`signoff sim ... startup_zero --schematic` and `startup --at ramp_us=1,1000`):

| Corner | Ramp 1 us (us) | Ramp 1000 us (us) | Zero current (us) | Ramp 1 us, fault | Ramp 1000 us, fault | Zero current, fault |
|---|---|---|---|---|---|---|
| tt | 1.73 | 0 | 1.44 | void | void | void |
| ss_cold | 2.42 | 0 | 1.67 | void | void | void |
| ss_hot | 2.20 | 0 | 1.80 | void | 0 | void |
| ff_cold | 1.36 | 0 | 1.07 | void | void | void |
| ff_hot | 1.37 | 0 | 1.06 | 15.81 | 0 | void |
| ff_hot_lv | 1.69 | 0 | 1.23 | 21.63 | 0 | void |
| fs_hot | 1.85 | 0 | 1.32 | 15.41 | 0 | 32.16 |
| fs_hot_rhigh | 1.99 | 0 | 1.41 | 15.56 | 0 | 32.21 |

Without the fault the core reaches half its current 0.11 to 0.40 us after release and the output settles within 1.8 us at every corner. With the fault the zero-current start is void or late at every corner, so this bench is the one that shows the start-up device at work. The patch's header lists where each bench catches it.
