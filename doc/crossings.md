# Crossings

The five locked corners pair slow silicon with the low supply and fast silicon with the high one. The specification's ranges also allow the crossings below, which were run once outside CI, one bench at a time, with

```
signoff sim benches/crossings.toml BENCH --corner NAME
```

for the benches loop, noise, closed, transient and startup (both ramps). `make crossings` repeats every one of them in a row. `benches/crossings.toml` includes `signoff/preamp.toml`, so the same benches, cells and limits apply. The kit's fs section raises the NMOS threshold and lowers the PMOS one, and sf does the opposite. Where R and C are not named they are nominal.

## The drawn macro

Every block is simulated from its Magic extraction (capacitance only), with the wiring between the blocks added from the top level's extraction (`benches/wiring.spice`). The first three rows are corners of `signoff/preamp.toml` and come from its CI run; the other nine come from `make crossings`. Noise is the worst of trim codes 0, 16 and 31, and start-up the slower of the 1 us and 1000 us ramps.

| Crossing | Conditions | A0 (dB) | PM (deg) | BW (MHz) | Noise 100 kHz | Noise 1 kHz | Gain | Idd (mA) | Start-up (us) |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot_lv | ff, 85 C, 1.62 V, R and C low | 64.24 | 69.0 | 8.12 | 15.92 | 48.5 | 9.8803 | 0.885 | 1.99 |
| fs_hot | fs, 85 C, 1.62 V | 61.27 | 71.2 | 6.51 | 16.91 | 48.1 | 9.8519 | 0.815 | 2.21 |
| fs_hot_rhigh | fs, 85 C, 1.62 V, R and C high | 62.09 | 73.1 | 5.19 | 17.64 | 46.7 | 9.8669 | 0.708 | 2.33 |
| ss_cold_hv | ss, -40 C, 1.98 V, R and C high | 70.39 | 73.6 | 6.39 | 11.83 | 32.6 | 9.9272 | 0.750 | 2.11 |
| ss_hot_hv | ss, 85 C, 1.98 V, R and C high | 68.38 | 72.5 | 5.99 | 15.94 | 43.3 | 9.9209 | 0.741 | 2.03 |
| sf_cold | sf, -40 C, 1.62 V | 69.11 | 72.5 | 6.86 | 12.09 | 33.9 | 9.9143 | 0.752 | 2.77 |
| sf_hot | sf, 85 C, 1.62 V | 67.20 | 71.2 | 6.65 | 15.97 | 44.7 | 9.9065 | 0.751 | 2.48 |
| fs_cold | fs, -40 C, 1.62 V | 68.34 | 72.0 | 6.71 | 12.97 | 36.6 | 9.9103 | 0.809 | 2.70 |
| tt_rc_high | tt, 27 C, 1.8 V, R and C high | 68.36 | 73.3 | 5.54 | 14.90 | 39.9 | 9.9187 | 0.695 | 2.24 |
| tt_rc_low | tt, 27 C, 1.8 V, R and C low | 68.02 | 69.0 | 9.07 | 13.51 | 42.3 | 9.9047 | 0.951 | 1.89 |
| ss_cold_rc_low | ss, -40 C, 1.62 V, R and C low | 69.73 | 69.9 | 9.36 | 11.47 | 35.5 | 9.9106 | 0.976 | 2.70 |
| ff_hot_rc_high | ff, 85 C, 1.98 V, R and C high | 66.55 | 72.9 | 5.43 | 16.74 | 44.2 | 9.9100 | 0.671 | 1.80 |

Every locked row is met at every crossing. The design margins kept below the rows also hold at the crossings: A0 of at least 60 dB (worst 61.27 at fs_hot), gain over the swing of 9.8 to 10.2, noise at 100 kHz of at most 18 nV/rtHz (worst 17.64 at fs_hot_rhigh), phase margin of at least 60 degrees (worst 69.0) and bandwidth of at least 3.5 MHz (worst 5.19). The supply current is held at tt alone (`make crossings` prints it as missed at tt_rc_low and ss_cold_rc_low, where the row does not apply), and the spread here is the datasheet's (0.67 mA at ff_hot_rc_high to 0.98 mA at ss_cold_rc_low).

For comparison, the CI run at the five locked corners:

| Corner | A0 (dB) | PM (deg) | BW (MHz) | Noise 100 kHz | Noise 1 kHz | Gain | Idd (mA) | Start-up (us) |
|---|---|---|---|---|---|---|---|---|
| tt | 68.24 | 71.4 | 6.97 | 14.26 | 40.9 | 9.9130 | 0.799 | 2.06 |
| ss_cold | 69.79 | 73.9 | 5.71 | 12.64 | 33.8 | 9.9237 | 0.714 | 3.14 |
| ss_hot | 67.52 | 72.8 | 5.53 | 16.67 | 44.3 | 9.9150 | 0.712 | 2.71 |
| ff_cold | 69.24 | 69.7 | 9.44 | 11.37 | 35.2 | 9.9088 | 0.922 | 1.59 |
| ff_hot | 65.82 | 68.6 | 8.85 | 15.17 | 47.2 | 9.8939 | 0.919 | 1.47 |

Against the same runs with only the amplifier drawn and the other blocks from their schematics, the drawn macro reads about 0.1 dB less open-loop gain, 0.1 to 0.2 nV/rtHz more noise and 1 to 3 % less supply current (the bias's outputs restated in whole units), and its start-up is up to 0.9 us slower at ss_cold with the bias's extracted capacitance.

## First cut, schematic

The first cut (40 uA tail, uncascoded mirror, M6 at 191/1 um) was run the same way on its schematic before the corners were closed. It missed the open-loop gain row at three crossings and the gain over the swing at one, and those three crossings are now corners of `signoff/preamp.toml` (ff_hot_lv, fs_hot and fs_hot_rhigh), so CI holds them. The causes and the fix are in `doc/notes/ota-crossing-gain.md`.

| Crossing | Conditions | A0 (dB) | PM (deg) | BW (MHz) | Noise 100 kHz | Noise 1 kHz | Gain | Idd (mA) | Start-up (us) |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot_lv | ff, 85 C, 1.62 V, R and C low | **58.98** missed | 72.5 | 7.27 | 17.82 | 66.0 | 9.8221 | 0.838 | 1.47 |
| fs_hot | fs, 85 C, 1.62 V | **56.53** missed | 74.6 | 5.81 | 18.96 | 65.8 | **9.7806** missed | 0.782 | 1.63 |
| fs_hot_rhigh | fs, 85 C, 1.62 V, R and C high | **57.38** missed | 76.5 | 4.56 | 19.95 | 64.1 | 9.8022 | 0.680 | 1.76 |
| ss_cold_hv | ss, -40 C, 1.98 V, R and C high | 64.72 | 78.5 | 5.31 | 14.19 | 46.1 | 9.8935 | 0.735 | 1.60 |
| ss_hot_hv | ss, 85 C, 1.98 V, R and C high | 62.72 | 76.1 | 5.18 | 18.14 | 59.8 | 9.8803 | 0.713 | 1.54 |
| sf_cold | sf, -40 C, 1.62 V | 63.15 | 77.5 | 5.68 | 14.54 | 47.7 | 9.8708 | 0.725 | 1.86 |
| sf_hot | sf, 85 C, 1.62 V | 61.24 | 74.8 | 5.77 | 18.16 | 61.4 | 9.8544 | 0.713 | 1.79 |
| fs_cold | fs, -40 C, 1.62 V | 62.93 | 76.7 | 5.81 | 15.13 | 50.6 | 9.8696 | 0.791 | 1.89 |
| tt_rc_high | tt, 27 C, 1.8 V, R and C high | 62.60 | 77.5 | 4.68 | 17.39 | 55.6 | 9.8759 | 0.668 | 1.66 |
| tt_rc_low | tt, 27 C, 1.8 V, R and C low | 62.21 | 73.1 | 7.96 | 15.40 | 58.3 | 9.8592 | 0.914 | 1.34 |
| ss_cold_rc_low | ss, -40 C, 1.62 V, R and C low | 63.87 | 74.7 | 8.11 | 13.38 | 49.3 | 9.8712 | 0.957 | 1.82 |
| ff_hot_rc_high | ff, 85 C, 1.98 V, R and C high | 61.00 | 76.6 | 4.64 | 19.17 | 60.9 | 9.8612 | 0.634 | 1.48 |

Against the design margins the first cut also missed the 18 nV/rtHz noise figure at ss_hot_hv, sf_hot, fs_hot, fs_hot_rhigh and ff_hot_rc_high, and 62 dB of A0 at most hot crossings.
