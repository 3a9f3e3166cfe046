# Gain over the swing, from the model

Made by `make model-records`, which runs `signoff sim signoff/preamp.toml model --corner NAME` at every corner of that configuration (tt, ss_cold, ss_hot, ff_cold, ff_hot, ff_hot_lv, fs_hot, fs_hot_rhigh) and then `python3 -m model.records`. Generated file, do not edit.

The figures come from the model. Its parameters come from simulations of each block alone. The amplifier is biased by ideal currents at the bias block's own figures, with the divider as its load and ideal sinks for the DAC. The DAC runs on the bias block's idac with its outputs held at the amplifier's load voltages, and the divider runs on its own. No parameter comes from the whole macro, which the model bench simulates only to compare with the model. The columns headed "Whole macro" come from that transistor-level simulation of the whole macro at the same corner.

Output over the bench's 11 levels (inputs 0.40 to 0.50 V at gain 10 and 0.425 to 0.475 V at gain 20, outputs about 0.40 to 1.40 V) in steps of about 5 mV. A(Vout) is interpolated in dB between the levels. The departure is the input level's distance from the end-point line, referred to the input.

Gain 10:

| Corner | End-point gain | Whole macro | Gain error % | Incremental gain min | at V | max | Largest departure uV |
|---|---|---|---|---|---|---|---|
| tt | 9.9121 | 9.9117 | 0.375 | 9.8849 | 1.392 | 9.9210 | -38.3 |
| ss_cold | 9.9220 | 9.9213 | 0.324 | 9.8919 | 1.394 | 9.9313 | -38.4 |
| ss_hot | 9.9152 | 9.9155 | 0.417 | 9.8753 | 1.392 | 9.9250 | -45.7 |
| ff_cold | 9.9061 | 9.9055 | 0.335 | 9.8811 | 1.392 | 9.9149 | -36.0 |
| ff_hot | 9.8935 | 9.8954 | 0.494 | 9.8570 | 1.390 | 9.9028 | -46.5 |
| ff_hot_lv | 9.8822 | 9.8860 | 0.608 | 9.8125 | 1.389 | 9.8942 | -66.1 |
| fs_hot | 9.8755 | 9.8808 | 0.758 | 9.8454 | 1.390 | 9.8845 | +19.6 |
| fs_hot_rhigh | 9.8865 | 9.8901 | 0.706 | 9.8534 | 1.391 | 9.8946 | -24.2 |

Gain 20:

| Corner | End-point gain | Whole macro | Gain error % | Incremental gain min | at V | max | Largest departure uV |
|---|---|---|---|---|---|---|---|
| tt | 19.6686 | 19.6663 | 0.723 | 19.5724 | 1.386 | 19.7029 | -35.6 |
| ss_cold | 19.7057 | 19.7028 | 0.625 | 19.6003 | 1.389 | 19.7406 | -35.3 |
| ss_hot | 19.6797 | 19.6790 | 0.802 | 19.5413 | 1.386 | 19.7178 | -42.5 |
| ff_cold | 19.6473 | 19.6442 | 0.644 | 19.5598 | 1.385 | 19.6801 | -32.9 |
| ff_hot | 19.5999 | 19.6018 | 0.945 | 19.4739 | 1.381 | 19.6371 | -43.5 |
| ff_hot_lv | 19.5595 | 19.5652 | 1.149 | 19.3360 | 1.380 | 19.6052 | -59.9 |
| fs_hot | 19.5320 | 19.5417 | 1.439 | 19.4142 | 1.381 | 19.5569 | -24.3 |
| fs_hot_rhigh | 19.5724 | 19.5789 | 1.344 | 19.4450 | 1.383 | 19.5975 | -29.6 |

Gain error is against the divider's own gain at each tap, 1 + Rf/(Rm + Rg + Rref) at gain 10 and 1 + (Rf + Rm)/(Rg + Rref) at gain 20, at each corner's resistances. The whole macro's gain is its DC sweep's end points, inputs 0.40 and 0.50 V at gain 10 and 0.425 and 0.475 V at gain 20.
