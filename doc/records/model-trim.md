# Trim over many seeds, from the model

Made by `make model-records`, which runs `signoff sim signoff/preamp.toml model --corner NAME` at every corner of that configuration (tt, ss_cold, ss_hot, ff_cold, ff_hot, ff_hot_lv, fs_hot, fs_hot_rhigh) and then `python3 -m model.records`. Generated file, do not edit.

The figures come from the model. Its parameters come from simulations of each block alone. The amplifier is biased by ideal currents at the bias block's own figures, with the divider as its load and ideal sinks for the DAC. The DAC runs on the bias block's idac with its outputs held at the amplifier's load voltages, and the divider runs on its own. No parameter comes from the whole macro, which the model bench simulates only to compare with the model. The columns headed "Whole macro" come from that transistor-level simulation of the whole macro at the same corner.

1000 seeds a corner, drawn with Python's random generator (seeded with "20261225-" and the corner's name) as a normal offset about that corner's mid-code offset with a sigma of 597 uV (the transistors' sigma over 20 mismatch seeds at tt). Each seed is trimmed by the production procedure from its offsets at codes 0, 8, 15, 16, 23, 31. The DAC is ideal here, with equal steps and no tester noise. The limit after trim is 600 uV. The production trim runs at tt, and the other corners show that each corner's step stays inside the procedure's window.

| Corner | Step uV | Whole macro | Mid-code offset uV | Whole macro | Seeds | Within limit | Refused | Largest residual uV | Sigma of residual uV |
|---|---|---|---|---|---|---|---|---|---|
| tt | 195.1 | 195.1 | -84.2 | -84.3 | 1000 | 1000 | 0 | 97.5 | 57.2 |
| ss_cold | 186.4 | 186.1 | 12.4 | 13.5 | 1000 | 1000 | 0 | 93.0 | 51.5 |
| ss_hot | 190.1 | 189.9 | -79.0 | -80.0 | 1000 | 1000 | 0 | 94.9 | 54.4 |
| ff_cold | 194.5 | 194.6 | -97.6 | -95.9 | 1000 | 1000 | 0 | 97.2 | 55.6 |
| ff_hot | 201.1 | 201.4 | -209.5 | -210.3 | 1000 | 1000 | 0 | 100.5 | 58.5 |
| ff_hot_lv | 212.6 | 212.8 | -216.5 | -217.5 | 1000 | 1000 | 0 | 106.3 | 61.8 |
| fs_hot | 220.3 | 220.4 | -80.0 | -80.8 | 1000 | 1000 | 0 | 110.1 | 62.7 |
| fs_hot_rhigh | 211.0 | 210.8 | -47.3 | -48.3 | 1000 | 1000 | 0 | 105.4 | 60.9 |

Every seed met the limit.
