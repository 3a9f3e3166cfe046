# Gain over the swing, from the model

Made by `make model-records`, which runs `signoff sim signoff/preamp.toml model --corner NAME` at every corner of that configuration (tt, ss_cold, ss_hot, ff_cold, ff_hot, ff_hot_lv, fs_hot, fs_hot_rhigh) and then `python3 -m model.records`. The figures come from the model, with parameters from block simulations of the extracted core and of the other blocks' schematics. Generated file, do not edit.

Output over the bench's 11 levels (inputs 0.40 to 0.50 V, outputs about 0.40 to 1.40 V) in steps of about 5 mV. A(Vout) is interpolated in dB between the levels. The departure is the input level's distance from the end-point line, referred to the input.

| Corner | End-point gain | Gain error % | Incremental gain min | at V | max | Largest departure uV |
|---|---|---|---|---|---|---|
| tt | 9.9085 | 0.416 | 9.8839 | 1.394 | 9.9153 | -33.2 |
| ss_cold | 9.9201 | 0.347 | 9.8922 | 1.396 | 9.9283 | -35.3 |
| ss_hot | 9.9115 | 0.458 | 9.8760 | 1.394 | 9.9184 | -36.8 |
| ff_cold | 9.9029 | 0.373 | 9.8786 | 1.394 | 9.9104 | -34.2 |
| ff_hot | 9.8883 | 0.553 | 9.8600 | 1.392 | 9.8950 | -31.2 |
| ff_hot_lv | 9.8745 | 0.692 | 9.8180 | 1.391 | 9.8852 | -42.9 |
| fs_hot | 9.8461 | 1.058 | 9.7479 | 0.408 | 9.8761 | +139.5 |
| fs_hot_rhigh | 9.8622 | 0.954 | 9.7864 | 0.407 | 9.8857 | +105.1 |

Gain error is against the divider's own gain, 1 + Rf/(Rg + Rref), at each corner's resistances.
