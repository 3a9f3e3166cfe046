# Bias: core mirror headroom at ss_cold

With pfet_01v8 in the core mirror, the diode MP2 needs about 1.3 V at ss_cold. The core then ran properly only above about 1.6 V. On the 1000 us ramp at ss_cold, itail was still under 1 uA at 1.58 V and reached its final value only as the supply reached 1.62 V. That leaves no margin for supply droop.

Every copy of the core current (MP1 to MP5 and MDP) is now pfet_01v8_lvt. On the same ramp the core starts near 1.0 V and itail is within 2% of its final value by about 1.5 V. The follower's diode MPV was lvt for the same reason from the start: a pfet_01v8 diode there would put z below x at ss_cold. The bias block therefore uses pfet_01v8_lvt as well as nfet_01v8, pfet_01v8 and res_high_po.
