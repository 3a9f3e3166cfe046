# Settling and supply rejection over the corners

Made by `make curves-corners`, which runs these two commands at every corner of
`signoff/preamp.toml` (tt, ss_cold, ss_hot, ff_cold, ff_hot, ff_hot_lv, fs_hot, fs_hot_rhigh):

```
signoff sim benches/curves.toml curve_step --corner NAME -j 1 --out build/curves/corners/NAME/curve_step
signoff sim benches/curves.toml curve_psrr --corner NAME -j 1 --out build/curves/corners/NAME/curve_psrr
```

The figures come from transistor-level simulation of the whole macro at trim code 16 without
mismatch, with every block from its Magic extraction (capacitance only) and the wiring between
the blocks from the top level's extraction (`benches/wiring.spice`).

## Step response

The bridge input is driven through 1 kohm with 20 ns edges, and the output drives 5 pF. The small
step raises the input by 10 mV from its 0.45 V rest, so the output moves by about 100 mV. The
full-swing steps take the input from 0.40 to 0.50 V and back, so the output crosses its whole
0.40 to 1.40 V range. Settling is counted from the start of the input edge until the output
stays within 1 mV, or within 1 % of the step, of its final level. For the small step the two
bands are nearly the same. The 1 ns ceiling on the time step limits the resolution to 1 ns.

| Corner | Condition | Small, 1 mV (ns) | Small, 1 % (ns) | Up, 1 mV (ns) | Up, 1 % (ns) | Down, 1 mV (ns) | Down, 1 % (ns) |
|---|---|---|---|---|---|---|---|
| tt | tt, 1.80 V, 27 C | 100 | 100 | 328 | 218 | 260 | 98 |
| ss_cold | ss, 1.62 V, -40 C, RC high | 122 | 122 | 356 | 232 | 270 | 120 |
| ss_hot | ss, 1.62 V, 85 C, RC high | 126 | 126 | 412 | 266 | 314 | 124 |
| ff_cold | ff, 1.98 V, -40 C, RC low | 128 | 128 | 256 | 178 | 202 | 108 |
| ff_hot | ff, 1.98 V, 85 C, RC low | 144 | 144 | 304 | 200 | 240 | 122 |
| ff_hot_lv | ff, 1.62 V, 85 C, RC low | 154 | 154 | 344 | 246 | 252 | 130 |
| fs_hot | fs, 1.62 V, 85 C | 108 | 108 | 368 | 244 | 278 | 106 |
| fs_hot_rhigh | fs, 1.62 V, 85 C, RC high | 134 | 136 | 426 | 272 | 318 | 134 |

Slew is the mean slope of the output between 20 % and 80 % of each step. The small step
rises at the amplifier's linear rate, so a full-swing slope near ten times the small one
means the output is still settling linearly rather than slewing.

| Corner | Small (V/us) | Up (V/us) | Down (V/us) |
|---|---|---|---|
| tt | 1.8 | 15.3 | 18.4 |
| ss_cold | 1.5 | 12.6 | 15.1 |
| ss_hot | 1.4 | 12.6 | 15.1 |
| ff_cold | 2.3 | 19.2 | 23.8 |
| ff_hot | 2.2 | 18.7 | 23.0 |
| ff_hot_lv | 2.0 | 17.1 | 21.7 |
| fs_hot | 1.7 | 14.6 | 17.5 |
| fs_hot_rhigh | 1.4 | 11.9 | 14.1 |

## Supply rejection

PSRR is the gain from the bridge input to the output divided by the gain from vdd to the
output, with the trim pin that is high (code 16) tied to vdd, as when the pins are driven
from the macro's own supply. Ripple on vdd therefore appears at the input divided by this figure.

| Corner | 100 Hz (dB) | 10 kHz (dB) | 1 MHz (dB) |
|---|---|---|---|
| tt | 96.2 | 81.2 | 40.7 |
| ss_cold | 93.5 | 80.5 | 39.9 |
| ss_hot | 101.4 | 81.2 | 40.4 |
| ff_cold | 93.1 | 81.1 | 40.9 |
| ff_hot | 99.8 | 81.8 | 41.2 |
| ff_hot_lv | 89.9 | 80.7 | 40.5 |
| fs_hot | 92.0 | 81.2 | 40.6 |
| fs_hot_rhigh | 89.8 | 81.0 | 40.6 |
