# Crossings

The five locked corners pair slow silicon with the low supply and fast silicon with the high one. The specification's ranges also allow the crossings below, which were run once outside CI, one bench at a time, with

```
signoff sim benches/crossings.toml BENCH --corner NAME -j 1 --out build/crossings/NAME/BENCH
```

for the benches loop, noise, closed, transient, startup (both ramps), startup_zero and mode_change. `make crossings` repeats every one of them in a row. `benches/crossings.toml` includes `signoff/preamp.toml`, so the same benches, cells and limits apply. The kit's fs section raises the NMOS threshold and lowers the PMOS one, and sf does the opposite. Where R and C are not named they are nominal.

## The drawn macro, both gains

Every block is simulated from its Magic extraction (capacitance only), with the wiring between the blocks added from the top level's extraction (`benches/wiring.spice`). Every bench runs gain 10 and then gain 20 (gain20 high, ref at 0.4263 V), and a pair of figures reads gain 10 / gain 20. The open-loop gain is the amplifier's into the same 2 kohm divider in either mode. A0, PM and BW are taken with the output at rest (0.90 V). Noise is the worst of trim codes 0, 16 and 31, start-up the slower of the 1 us and 1000 us ramps, the zero-current start and the mode change are in us, and the last column is M5's Vsd (V) with the input at 0.50 V at gain 10, which the headroom rule holds above 0.25 V. The first three rows are corners of `signoff/preamp.toml` and were also run by its CI configuration, with the same figures.

| Crossing | Conditions | A0 (dB) | PM (deg) | BW (MHz) | Noise 100 kHz | Noise 1 kHz | Gain | Idd (mA) | Start-up (us) | Zero-current start | Mode change | Vsd M5 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| ff_hot_lv | ff, 85 C, 1.62 V, R and C low | 65.48 | 69.4 / 72.0 | 7.53 / 5.61 | 15.95 / 15.90 | 48.5 | 9.8860 / 19.565 | 0.885 | 1.94 / 1.97 | 1.64 | 0.37 | 0.558 |
| fs_hot | fs, 85 C, 1.62 V | 63.28 | 71.4 / 73.5 | 6.08 / 4.73 | 16.93 / 16.88 | 48.1 | 9.8807 / 19.542 | 0.815 | 2.03 / 2.11 | 1.74 | 0.38 | 0.615 |
| fs_hot_rhigh | fs, 85 C, 1.62 V, R and C high | 63.88 | 73.3 / 74.9 | 4.86 / 3.90 | 17.66 / 17.60 | 46.7 | 9.8901 / 19.579 | 0.708 | 2.15 / 2.22 | 1.80 | 0.43 | 0.626 |
| ss_cold_hv | ss, -40 C, 1.98 V, R and C high | 71.09 | 73.9 / 74.9 | 6.01 / 4.96 | 11.84 / 11.78 | 32.6 | 9.9245 / 19.715 | 0.750 | 2.02 / 2.09 | 1.69 | 0.29 | 0.597 |
| ss_hot_hv | ss, 85 C, 1.98 V, R and C high | 69.22 | 72.8 / 74.2 | 5.62 / 4.52 | 15.96 / 15.90 | 43.3 | 9.9203 / 19.697 | 0.741 | 1.99 / 2.02 | 1.89 | 0.33 | 0.746 |
| sf_cold | sf, -40 C, 1.62 V | 69.79 | 72.8 / 74.2 | 6.42 / 5.12 | 12.11 / 12.06 | 33.9 | 9.9114 / 19.667 | 0.752 | 2.55 / 2.57 | 2.15 | 0.36 | 0.251 |
| sf_hot | sf, 85 C, 1.62 V | 67.90 | 71.5 / 73.4 | 6.20 / 4.81 | 16.00 / 15.94 | 44.7 | 9.9046 / 19.641 | 0.751 | 2.39 / 2.43 | 2.19 | 0.41 | 0.398 |
| fs_cold | fs, -40 C, 1.62 V | 69.27 | 72.3 / 73.8 | 6.28 / 5.01 | 12.98 / 12.94 | 36.6 | 9.9098 / 19.661 | 0.809 | 2.50 / 2.53 | 2.00 | 0.34 | 0.471 |
| tt_rc_high | tt, 27 C, 1.8 V, R and C high | 69.16 | 73.6 / 74.9 | 5.19 / 4.20 | 14.92 / 14.87 | 39.9 | 9.9177 / 19.688 | 0.695 | 2.17 / 2.22 | 1.96 | 0.36 | 0.597 |
| tt_rc_low | tt, 27 C, 1.8 V, R and C low | 68.99 | 69.4 / 71.7 | 8.45 / 6.42 | 13.53 / 13.48 | 42.3 | 9.9031 / 19.634 | 0.951 | 1.81 / 1.84 | 1.64 | 0.27 | 0.576 |
| ss_cold_rc_low | ss, -40 C, 1.62 V, R and C low | 70.57 | 70.2 / 72.1 | 8.76 / 6.81 | 11.49 / 11.45 | 35.5 | 9.9071 / 19.650 | 0.976 | 2.51 / 2.52 | 2.04 | 0.28 | 0.282 |
| ff_hot_rc_high | ff, 85 C, 1.98 V, R and C high | 67.40 | 73.2 / 74.7 | 5.07 / 4.05 | 16.75 / 16.69 | 44.2 | 9.9110 / 19.661 | 0.671 | 1.84 / 1.88 | 1.54 | 0.38 | 0.885 |

Every locked row and every gain-20 row is met at every crossing. The design margins kept below the rows also hold at the crossings: A0 of at least 62 dB (worst 63.28 at fs_hot, against 61.27 before M6 was widened), gain over the swing of 9.8 to 10.2 and 19.2 to 20.4 (worst 9.881 and 19.54 at fs_hot), noise at 100 kHz of at most 18 nV/rtHz (worst 17.66 at fs_hot_rhigh), phase margin of at least 60 degrees (worst 69.4) and bandwidth of at least 3.5 MHz at gain 10 (worst 4.86). The supply current is held at tt alone, and the spread here is the datasheet's (0.67 mA at ff_hot_rc_high to 0.98 mA at ss_cold_rc_low).

M5's Vsd at the top of the input range is 0.251 V at sf_cold, on the 0.25 V of the headroom rule, and 0.282 V at ss_cold_rc_low. The gain over the swing there (9.911 and 9.907) shows no loss, and at gain 20 the input stops at 0.475 V, where M5 keeps 0.271 V at sf_cold.

For comparison, the CI run at the five locked corners (`signoff run signoff/preamp.toml`):

| Corner | A0 (dB) | PM (deg) | BW (MHz) | Noise 100 kHz | Noise 1 kHz | Gain | Idd (mA) | Start-up (us) | Zero-current start | Mode change | Vsd M5 |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 69.11 | 71.8 / 73.4 | 6.51 / 5.12 | 14.28 / 14.23 | 40.9 | 9.9117 / 19.666 | 0.799 | 1.98 / 2.01 | 1.81 | 0.31 | 0.588 |
| ss_cold | 70.48 | 74.2 / 75.2 | 5.37 / 4.42 | 12.66 / 12.61 | 33.8 | 9.9213 / 19.703 | 0.714 | 2.88 / 2.93 | 2.34 | 0.36 | 0.299 |
| ss_hot | 68.42 | 73.0 / 74.4 | 5.19 / 4.17 | 16.71 / 16.65 | 44.3 | 9.9155 / 19.679 | 0.712 | 2.59 / 2.63 | 2.35 | 0.42 | 0.448 |
| ff_cold | 70.05 | 70.2 / 72.2 | 8.77 / 6.76 | 11.37 / 11.33 | 35.2 | 9.9054 / 19.644 | 0.922 | 1.49 / 1.53 | 1.33 | 0.24 | 0.720 |
| ff_hot | 66.88 | 69.0 / 71.6 | 8.21 / 6.13 | 15.19 / 15.14 | 47.2 | 9.8954 / 19.602 | 0.919 | 1.49 / 1.55 | 1.32 | 0.28 | 0.860 |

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
