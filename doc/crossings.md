# Crossings

The five locked corners pair slow silicon with the low supply and fast silicon with the high one. The specification's ranges also allow the crossings below, which were run once outside CI, one bench at a time, with

```
signoff sim benches/crossings.toml BENCH --corner NAME
```

for the benches loop, noise, closed, transient and startup (both ramps). `make crossings` repeats every one of them in a row. `benches/crossings.toml` includes `signoff/preamp.toml`, so the same benches, cells and limits apply. The kit's fs section raises the NMOS threshold and lowers the PMOS one, and sf does the opposite. Where R and C are not named they are nominal.

## Design as it stands, with the extracted core

`preamp_ota` is simulated from its Magic extraction (capacitance only), and the bias, DAC and divider from their schematics. Noise is the worst of trim codes 0, 16 and 31, and start-up the slower of the 1 us and 1000 us ramps.

| Crossing | Conditions | A0 (dB) | PM (deg) | BW (MHz) | Noise 100 kHz | Noise 1 kHz | Gain | Idd (mA) | Start-up (us) |
|---|---|---|---|---|---|---|---|---|---|
| ff_hot_lv | ff, 85 C, 1.62 V, R and C low | 64.30 | 69.1 | 8.23 | 15.89 | 48.6 | 9.8750 | 0.893 | 1.49 |
| fs_hot | fs, 85 C, 1.62 V | 61.30 | 71.2 | 6.68 | 16.80 | 48.4 | 9.8467 | 0.832 | 1.77 |
| fs_hot_rhigh | fs, 85 C, 1.62 V, R and C high | 62.14 | 73.1 | 5.32 | 17.52 | 46.9 | 9.8627 | 0.723 | 1.89 |
| ss_cold_hv | ss, -40 C, 1.98 V, R and C high | 70.63 | 73.7 | 6.57 | 11.75 | 32.8 | 9.9235 | 0.770 | 1.80 |
| ss_hot_hv | ss, 85 C, 1.98 V, R and C high | 68.57 | 72.6 | 6.14 | 15.83 | 43.5 | 9.9174 | 0.757 | 1.46 |
| sf_cold | sf, -40 C, 1.62 V | 69.22 | 72.6 | 6.94 | 12.10 | 34.0 | 9.9097 | 0.760 | 2.11 |
| sf_hot | sf, 85 C, 1.62 V | 67.30 | 71.3 | 6.74 | 15.94 | 44.7 | 9.9023 | 0.759 | 1.78 |
| fs_cold | fs, -40 C, 1.62 V | 68.53 | 72.0 | 6.91 | 12.85 | 36.7 | 9.9060 | 0.830 | 2.12 |
| tt_rc_high | tt, 27 C, 1.8 V, R and C high | 68.52 | 73.5 | 5.64 | 14.84 | 40.0 | 9.9150 | 0.707 | 1.74 |
| tt_rc_low | tt, 27 C, 1.8 V, R and C low | 68.15 | 69.1 | 9.26 | 13.45 | 42.5 | 9.8993 | 0.966 | 1.44 |
| ss_cold_rc_low | ss, -40 C, 1.62 V, R and C low | 69.94 | 69.9 | 9.65 | 11.40 | 35.7 | 9.9054 | 1.001 | 2.02 |
| ff_hot_rc_high | ff, 85 C, 1.98 V, R and C high | 66.62 | 73.1 | 5.49 | 16.70 | 44.2 | 9.9061 | 0.677 | 1.35 |

Every locked row is met at every crossing. The design margins kept below the rows also hold at the crossings: A0 of at least 60 dB (worst 61.30 at fs_hot), gain over the swing of 9.8 to 10.2, noise at 100 kHz of at most 18 nV/rtHz (worst 17.52 at fs_hot_rhigh), phase margin of at least 60 degrees (worst 69.1) and bandwidth of at least 3.5 MHz (worst 5.32). The supply current is held at tt alone, and the spread here is the datasheet's (0.68 mA at ff_hot_rc_high to 1.00 mA at ss_cold_rc_low).

For comparison, the same run at the five locked corners:

| Corner | A0 (dB) | PM (deg) | BW (MHz) | Noise 100 kHz | Noise 1 kHz | Gain | Idd (mA) | Start-up (us) |
|---|---|---|---|---|---|---|---|---|
| tt | 68.38 | 71.5 | 7.11 | 14.20 | 41.0 | 9.9086 | 0.813 | 1.59 |
| ss_cold | 70.05 | 74.0 | 5.88 | 12.56 | 33.9 | 9.9202 | 0.733 | 2.39 |
| ss_hot | 67.70 | 72.8 | 5.67 | 16.56 | 44.5 | 9.9117 | 0.729 | 1.94 |
| ff_cold | 69.33 | 69.9 | 9.55 | 11.34 | 35.2 | 9.9030 | 0.930 | 1.35 |
| ff_hot | 65.88 | 68.7 | 8.97 | 15.14 | 47.2 | 9.8885 | 0.926 | 1.13 |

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
