# preamp: input noise above its budget

## What failed

The whole macro reads 16.5 nV/rtHz at 100 kHz at tt (16.0 at code 16) and 18.95 nV/rtHz at ss_hot (`signoff run`, schematic, worst of trim codes 0, 16 and 31). The first noise budget kept 13 nV/rtHz at tt and 15 at the worst corner. The row's 20 nV/rtHz is met, with 1 nV/rtHz to spare at ss_hot.

## Cause

The noise bench's shares at tt, code 16, 100 kHz, referred to the input:

| Device | nV/rtHz |
|---|---|
| M4 | 8.7 |
| M3 | 8.6 |
| M1 | 6.5 |
| M2 | 6.5 |
| each of the three Rg units | 0.94 |
| largest DAC unit | 0.46 |

The mirror, not the pair, dominates. The pair's gm1 came out at 0.29 mS rather than 0.35 mS, and the mirror runs at gm3/gm1 = 0.7 rather than 0.6. The kit's thermal noise for the long lvt mirror devices is also higher than the 8kT/3gm that the budget assumed. Flicker is small at 100 kHz (the mirror gives 38 nV/rtHz each at 1 kHz).

## Fix

A lower gm/ID in the mirror would have lowered gm3, but it raises Vgs3 and costs the pair's headroom at the hot crossings (see the crossing-gain note). The tail went from 40 to 70 uA instead, which takes gm1 to about 0.45 mS, and Cc grew to 22 x 22 um to keep the crossover near 5 MHz. The mirror is now wider for the drift fix, so gm3/gm1 is close to 1 and the mirror still carries more than half the noise power. With the amplifier extracted and the other blocks from their schematics, the worst figure was 17.5 nV/rtHz at fs_hot_rhigh and 14.2 at tt (`signoff run signoff/preamp.toml` and `make crossings`); the datasheet gives the figures of the fully drawn macro, under the 18 nV/rtHz margin that the design keeps below the row. The supply current at tt rose from 0.769 to 0.813 mA.
