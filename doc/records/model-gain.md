# Gain over the swing, from the model

Made by `make model-records`, which runs `signoff sim signoff/preamp.toml model --corner NAME` at every corner of that configuration (tt, ss_cold, ss_hot, ff_cold, ff_hot, ff_hot_lv, fs_hot, fs_hot_rhigh) and then `python3 -m model.records`. Generated file, do not edit.

The figures come from the model. Its parameters come from simulations of each block alone. The amplifier is biased by ideal currents at the bias block's own figures, with the divider as its load and ideal sinks for the DAC. The DAC runs on the bias block's idac with its outputs held at the amplifier's load voltages, and the divider runs on its own. No parameter comes from the whole macro, which the model bench simulates only to compare with the model. The columns headed "Whole macro" come from that transistor-level simulation of the whole macro at the same corner.

Output over the bench's 11 levels (inputs 0.40 to 0.50 V, outputs about 0.40 to 1.40 V) in steps of about 5 mV. A(Vout) is interpolated in dB between the levels. The departure is the input level's distance from the end-point line, referred to the input.

| Corner | End-point gain | Whole macro | Gain error % | Incremental gain min | at V | max | Largest departure uV |
|---|---|---|---|---|---|---|---|
| tt | 9.9141 | 9.9130 | 0.413 | 9.8865 | 1.394 | 9.9226 | -38.3 |
| ss_cold | 9.9246 | 9.9237 | 0.350 | 9.8935 | 1.395 | 9.9340 | -39.5 |
| ss_hot | 9.9158 | 9.9151 | 0.460 | 9.8755 | 1.394 | 9.9249 | -44.7 |
| ff_cold | 9.9099 | 9.9088 | 0.366 | 9.8842 | 1.393 | 9.9185 | -36.6 |
| ff_hot | 9.8942 | 9.8940 | 0.553 | 9.8616 | 1.391 | 9.9020 | -39.9 |
| ff_hot_lv | 9.8802 | 9.8803 | 0.694 | 9.8162 | 1.391 | 9.8909 | -56.3 |
| fs_hot | 9.8599 | 9.8519 | 0.970 | 9.8122 | 0.407 | 9.8753 | +59.5 |
| fs_hot_rhigh | 9.8742 | 9.8669 | 0.879 | 9.8403 | 0.406 | 9.8864 | +38.8 |

Gain error is against the divider's own gain, 1 + Rf/(Rg + Rref), at each corner's resistances. The whole macro's gain is its DC sweep's end points, inputs 0.40 and 0.50 V.
