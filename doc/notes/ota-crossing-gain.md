# preamp_ota: open-loop gain lost at the hot crossings

## What failed

The first cut met every locked row at the five corners, but three crossings missed the open-loop gain row of 60 dB (`signoff sim benches/crossings.toml loop --corner NAME`, schematic):

| Crossing | A0 (dB) | Gain over the swing |
|---|---|---|
| ff_hot_lv (ff, 85 C, 1.62 V, R and C low) | 58.98 | 9.822 |
| fs_hot (fs, 85 C, 1.62 V) | 56.53 | 9.781, under 9.8 |
| fs_hot_rhigh (the same, R and C high) | 57.38 | 9.802 |

## Cause

The kit's fs section raises the NMOS threshold and lowers the PMOS one (for pfet_01v8_lvt, vth0 moves by +0.155 V). A fast PMOS pair sits lower, a slow lvt mirror needs more Vgs, and heat lowers both thresholds further. At fs_hot with the input at 0.40 V, M2 keeps only 0.23 V between its source and `load_out` and its gds rises to 8.1 uS. At rest M2 still has 0.32 V and 2.9 uS against 0.96 uS for M4, so the first stage gives 36.9 dB where it gives 42.3 dB at tt. The second stage stays near 19.5 dB into the divider.

## Attempts

Each attempt was a candidate netlist run through the same benches with `signoff sim` at the locked corners and the three crossings (schematic).

1. A low-voltage cascode on the mirror (M3C/M4C, biased by M10/M11 from one more tail unit). The locked corners gained about 4.5 dB, but fs_hot only reached 58.87 dB, because M2's own gds then sets the first stage's gain.
2. The cascode with the pair at 200/6 um (the same area as 300/4 um). fs_hot reached 62.7 dB, but the input noise rose to 19.3 nV/rtHz at tt and 22.4 at ss_hot, because gm1 fell. Rejected.
3. The cascode, a 50 uA tail and M6 at 300/1 um. The wider M6 adds gm6 into the 2 kohm load and lowers `load_out` by about 60 mV, which gives M2 more room. fs_hot reached 62.1 dB and every other row held, but the systematic offset drift rose to 2.8 uV/C (see the drift note).

## Fix

The cascoded mirror stays. The tail is seven 10 uA units (70 uA, gm1 about 0.45 mS), the mirror is 56/4 um a side, M6 is 260/1 um and Cc is 22 x 22 um. On the schematic the worst A0 is 61.3 dB at fs_hot and 65.9 dB over the locked corners, and the gain over the swing is 9.847 or more. The three crossings are corners of `signoff/preamp.toml`, so CI holds them.
