# Integrated input noise, from the model

Made by `make model-records`, which runs `signoff sim signoff/preamp.toml model --corner NAME` at every corner of that configuration (tt, ss_cold, ss_hot, ff_cold, ff_hot, ff_hot_lv, fs_hot, fs_hot_rhigh) and then `python3 -m model.records`. The figures come from the model, with parameters from block simulations of the extracted core and of the other blocks' schematics. Generated file, do not edit.

RMS input noise over 10 Hz to 1 MHz, source resistor excluded, trim code 16.

| Corner | Total uV rms | Without flicker uV rms | 1 kHz nV/rtHz | 100 kHz nV/rtHz |
|---|---|---|---|---|
| tt | 14.26 | 13.64 | 40.80 | 13.93 |
| ss_cold | 12.46 | 11.99 | 33.47 | 12.22 |
| ss_hot | 16.64 | 16.04 | 44.32 | 16.32 |
| ff_cold | 11.38 | 10.80 | 35.00 | 11.08 |
| ff_hot | 15.33 | 14.56 | 47.11 | 14.90 |
| ff_hot_lv | 16.07 | 15.29 | 48.46 | 15.63 |
| fs_hot | 16.89 | 16.18 | 48.13 | 16.49 |
| fs_hot_rhigh | 17.58 | 16.94 | 46.69 | 17.23 |

The flicker-free column sets both units' flicker coefficients to zero. The DAC's term keeps its own spectrum.
