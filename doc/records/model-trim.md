# Trim over many seeds, from the model

Made by `make model-records`, which runs `signoff sim signoff/preamp.toml model --corner NAME` at every corner of that configuration (tt, ss_cold, ss_hot, ff_cold, ff_hot, ff_hot_lv, fs_hot, fs_hot_rhigh) and then `python3 -m model.records`. Generated file, do not edit.

The figures come from the model. Its parameters come from simulations of each block alone. The amplifier is biased by ideal currents at the bias block's own figures, with the divider as its load and ideal sinks for the DAC. The DAC runs on the bias block's idac with its outputs held at the amplifier's load voltages, and the divider runs on its own. No parameter comes from the whole macro, which the model bench simulates only to compare with the model. The columns headed "Whole macro" come from that transistor-level simulation of the whole macro at the same corner.

1000 seeds a corner, drawn with Python's random generator (seeded with "20261225-" and the corner's name) as a normal offset about that corner's mid-code offset with a sigma of 533 uV (the transistors' sigma over 20 mismatch seeds at tt). Each seed is trimmed by the production procedure from its offsets at codes 0, 8, 15, 16, 23, 31. The DAC is ideal here, with equal steps and no tester noise. The limit after trim is 600 uV. The production trim runs at tt, and the other corners show that each corner's step stays inside the procedure's window.

| Corner | Step uV | Whole macro | Mid-code offset uV | Whole macro | Seeds | Within limit | Refused | Largest residual uV | Sigma of residual uV |
|---|---|---|---|---|---|---|---|---|---|
| tt | 194.9 | 194.9 | -206.0 | -206.1 | 1000 | 1000 | 0 | 97.4 | 56.6 |
| ss_cold | 186.2 | 185.9 | -91.1 | -89.9 | 1000 | 1000 | 0 | 93.1 | 53.8 |
| ss_hot | 189.8 | 189.8 | -208.4 | -209.4 | 1000 | 1000 | 0 | 94.9 | 55.2 |
| ff_cold | 194.2 | 194.4 | -212.0 | -210.5 | 1000 | 1000 | 0 | 97.1 | 55.1 |
| ff_hot | 200.9 | 201.2 | -364.6 | -365.5 | 1000 | 1000 | 0 | 100.3 | 57.6 |
| ff_hot_lv | 212.3 | 212.6 | -385.1 | -386.1 | 1000 | 1000 | 0 | 106.0 | 62.0 |
| fs_hot | 219.8 | 220.0 | -311.8 | -312.5 | 1000 | 1000 | 0 | 109.8 | 62.5 |
| fs_hot_rhigh | 210.5 | 210.5 | -255.8 | -256.8 | 1000 | 1000 | 0 | 104.8 | 61.9 |

Every seed met the limit.
