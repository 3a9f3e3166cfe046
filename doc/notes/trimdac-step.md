# preamp_trimdac: code step shrunk by the larger gm1

With the tail at 70 uA, gm1 rose to about 0.45 mS, and the trim step fell to 153 uV at tt (`make offset-temperature`, schematic). The procedure still accepted it, since its window is 0.19 mV within a factor of 1.5, but the range fell to about +/-2.4 mV.

The bias diode went from 30 to 24 unit devices, so each unit carries idac/24 (about 42 nA). The same run now reads a step of 191 uV, which restores the range of about +/-3 mV. The DAC's total current rises from 1.03 to 1.29 uA, and its noise share stays under 1 nV/rtHz at the input.
