# Integrated input noise, from the model

Made by `make model-records`, which runs `signoff sim signoff/preamp.toml model --corner NAME` at every corner of that configuration (tt, ss_cold, ss_hot, ff_cold, ff_hot, ff_hot_lv, fs_hot, fs_hot_rhigh) and then `python3 -m model.records`. Generated file, do not edit.

The figures come from the model. Its parameters come from simulations of each block alone. The amplifier is biased by ideal currents at the bias block's own figures, with the divider as its load and ideal sinks for the DAC. The DAC runs on the bias block's idac with its outputs held at the amplifier's load voltages, and the divider runs on its own. No parameter comes from the whole macro, which the model bench simulates only to compare with the model. The columns headed "Whole macro" come from that transistor-level simulation of the whole macro at the same corner.

RMS input noise over 10 Hz to 1 MHz, source resistor excluded, trim code 16.

| Corner | Total uV rms | Without flicker uV rms | 1 kHz nV/rtHz | Whole macro | 100 kHz nV/rtHz | Whole macro |
|---|---|---|---|---|---|---|
| tt | 14.33 | 13.72 | 40.70 | 40.46 | 14.01 | 13.94 |
| ss_cold | 12.57 | 12.11 | 33.36 | 33.09 | 12.34 | 12.24 |
| ss_hot | 16.78 | 16.18 | 44.16 | 43.93 | 16.46 | 16.39 |
| ff_cold | 11.41 | 10.83 | 34.97 | 34.70 | 11.11 | 11.03 |
| ff_hot | 15.36 | 14.59 | 47.06 | 46.87 | 14.94 | 14.90 |
| ff_hot_lv | 16.11 | 15.33 | 48.40 | 48.21 | 15.68 | 15.63 |
| fs_hot | 16.99 | 16.29 | 47.87 | 47.72 | 16.60 | 16.56 |
| fs_hot_rhigh | 17.69 | 17.07 | 46.46 | 46.27 | 17.35 | 17.29 |

The flicker-free column sets both units' flicker coefficients to zero. The DAC's term keeps its own spectrum.
