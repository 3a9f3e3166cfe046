# preamp_ota: netlist in drawn units

The amplifier's netlist lists one instance for each finger that the layout draws: the pair as 2 x 8 fingers of 37.5/4 um with four shorted dummies, the mirror as 2 x 4 fingers of 14/4 um with two dummies, the tail and its diode as 25.5/2 um fingers, M6 as ten 26/1 um fingers and M7 as fourteen 97/1 um fingers. The figures at tt against a copy with one instance for each device group, at the same total sizes (`signoff sim`, schematic):

| Figure | One device a group | Units |
|---|---|---|
| A0 | 68.37 dB | 68.41 dB |
| phase margin | 71.3 deg | 71.3 deg |
| noise at 100 kHz | 14.07 nV/rtHz | 14.06 nV/rtHz |
| noise at 1 kHz | 40.9 nV/rtHz | 40.9 nV/rtHz |
| bandwidth | 7.82 MHz | 7.83 MHz |
| offset drift, no mismatch | 0.886 uV/C | 0.886 uV/C |

The two agree within 0.1 %, so the split into fingers changes no bin or junction enough to matter.
