# Integrated input noise, from the model

Made by `make model-records`, which runs `signoff sim signoff/preamp.toml model --corner NAME` at every corner of that configuration (tt, ss_cold, ss_hot, ff_cold, ff_hot, ff_hot_lv, fs_hot, fs_hot_rhigh) and then `python3 -m model.records`. Generated file, do not edit.

The figures come from the model. Its parameters come from simulations of each block alone. The amplifier is biased by ideal currents at the bias block's own figures, with the divider as its load and ideal sinks for the DAC. The DAC runs on the bias block's idac with its outputs held at the amplifier's load voltages, and the divider runs on its own. No parameter comes from the whole macro, which the model bench simulates only to compare with the model. The columns headed "Whole macro" come from that transistor-level simulation of the whole macro at the same corner.

RMS input noise over 10 Hz to 1 MHz, source resistor excluded, trim code 16.

| Corner | Total uV rms | Without flicker uV rms | 1 kHz nV/rtHz | Whole macro | 100 kHz nV/rtHz | Whole macro |
|---|---|---|---|---|---|---|
| tt | 14.31 | 13.70 | 40.69 | 40.45 | 13.99 | 13.92 |
| ss_cold | 12.54 | 12.09 | 33.36 | 33.08 | 12.32 | 12.22 |
| ss_hot | 16.74 | 16.15 | 44.15 | 43.92 | 16.42 | 16.36 |
| ff_cold | 11.40 | 10.82 | 34.97 | 34.70 | 11.10 | 11.03 |
| ff_hot | 15.34 | 14.57 | 47.06 | 46.87 | 14.92 | 14.88 |
| ff_hot_lv | 16.08 | 15.31 | 48.41 | 48.21 | 15.65 | 15.61 |
| fs_hot | 16.97 | 16.27 | 47.91 | 47.75 | 16.58 | 16.54 |
| fs_hot_rhigh | 17.67 | 17.05 | 46.49 | 46.29 | 17.33 | 17.27 |

The flicker-free column sets both units' flicker coefficients to zero. The DAC's term keeps its own spectrum.
