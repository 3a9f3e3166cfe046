# Trim over many seeds, from the model

Made by `make model-records`, which runs `signoff sim signoff/preamp.toml model --corner NAME` at every corner of that configuration (tt, ss_cold, ss_hot, ff_cold, ff_hot, ff_hot_lv, fs_hot, fs_hot_rhigh) and then `python3 -m model.records`. The figures come from the model, with parameters from block simulations of the extracted core and of the other blocks' schematics. Generated file, do not edit.

1000 seeds a corner, drawn with Python's random generator (seeded with "20261225-" and the corner's name) as a normal offset about that corner's mid-code offset with a sigma of 639 uV (the transistors' sigma over 20 mismatch seeds at tt). Each seed is trimmed by the production procedure from its offsets at codes 0, 8, 15, 16, 23, 31. The DAC is ideal here, with equal steps and no tester noise. The limit after trim is 600 uV. The production trim runs at tt, and the other corners show that each corner's step stays inside the procedure's window.

| Corner | Step uV | Seeds | Within limit | Refused | Largest residual uV | Sigma of residual uV |
|---|---|---|---|---|---|---|
| tt | 191.0 | 1000 | 1000 | 0 | 95.4 | 55.6 |
| ss_cold | 189.7 | 1000 | 1000 | 0 | 94.6 | 52.0 |
| ss_hot | 185.1 | 1000 | 1000 | 0 | 92.5 | 53.6 |
| ff_cold | 190.8 | 1000 | 1000 | 0 | 95.3 | 54.5 |
| ff_hot | 193.8 | 1000 | 1000 | 0 | 96.8 | 57.1 |
| ff_hot_lv | 204.2 | 1000 | 1000 | 0 | 102.1 | 59.5 |
| fs_hot | 209.6 | 1000 | 1000 | 0 | 104.7 | 61.1 |
| fs_hot_rhigh | 200.4 | 1000 | 1000 | 0 | 100.1 | 57.2 |

Every seed met the limit.
