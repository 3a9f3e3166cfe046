# Bias: output ratios restated in whole units

The first netlist set two outputs with fractional widths. MO was 3.7 times MF (W=29.6 against W=8, L=16), and idac came from MDP at W=1.45 and two MDV at W=1.81 against the 2 um PMOS unit. Neither can be drawn as an array of equal fingers, so both were restated before the layout.

MF and MO are now 3 and 11 units of nfet_01v8 4/16 um, a ratio of 3.67 in place of 3.7. MTD and MT moved to the same unit (2 and 10 units), so the tail ratio stays exactly 5. The idac copies keep the flat current's 2:5 split between the core copy and the Vgs/R copy, as MP4 and MPV4 do, with two MDP and five MDV units of pfet_01v8_lvt 1.2/6.3 um. A first attempt with one MDP and three MDV units of 1.2/4 um gave 1.00 uA at 27 C but moved from 1.07 to 0.95 uA over -40 to 85 C, because the 1:3 split carries less of the core current than 2:5. The 1.2/6.3 um unit was sized by simulation for 1.0 uA at tt.

| Output at tt, block alone | -40 C | 27 C | 85 C |
|---|---|---|---|
| itail, fractional netlist (uA) | 8.47 | 10.03 | 11.36 |
| itail, whole units (uA) | 8.35 | 9.91 | 11.23 |
| iout, fractional netlist (uA) | 10.48 | 10.08 | 9.75 |
| iout, whole units (uA) | 10.30 | 9.92 | 9.60 |
| idac, fractional netlist (uA) | 1.038 | 0.997 | 0.964 |
| idac, whole units (uA) | 1.028 | 1.010 | 0.988 |
| iout times one 5.73/9.3 um res_high_po, fractional (mV) | 6.12 | 6.04 | 6.02 |
| iout times one 5.73/9.3 um res_high_po, whole units (mV) | 6.02 | 5.95 | 5.93 |

iout falls by 1.6% and itail by 1.2%, mostly because the long-L NMOS moved from the W 7 to 100 um bin to the W 3 to 5 um bin. iout times R still varies by 1.5% over temperature, as before.

On the whole macro at tt (schematics), the supply current fell from 0.813 to 0.799 mA and the gain over the swing stayed at 9.91, because M7 follows iout. Start-up settled 1.7 us after the 1 us ramp.
