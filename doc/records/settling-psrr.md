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
| tt | tt, 1.80 V, 27 C | 106 | 106 | 346 | 232 | 270 | 104 |
| ss_cold | ss, 1.62 V, -40 C, RC high | 128 | 128 | 374 | 246 | 282 | 128 |
| ss_hot | ss, 1.62 V, 85 C, RC high | 134 | 134 | 434 | 284 | 326 | 130 |
| ff_cold | ff, 1.98 V, -40 C, RC low | 136 | 136 | 268 | 190 | 212 | 110 |
| ff_hot | ff, 1.98 V, 85 C, RC low | 154 | 154 | 318 | 214 | 250 | 128 |
| ff_hot_lv | ff, 1.62 V, 85 C, RC low | 164 | 166 | 364 | 262 | 264 | 136 |
| fs_hot | fs, 1.62 V, 85 C | 114 | 114 | 388 | 260 | 292 | 112 |
| fs_hot_rhigh | fs, 1.62 V, 85 C, RC high | 142 | 142 | 448 | 292 | 334 | 140 |

Slew is the mean slope of the output between 20 % and 80 % of each step. The small step
rises at the amplifier's linear rate, so a full-swing slope near ten times the small one
means the output is still settling linearly rather than slewing.

| Corner | Small (V/us) | Up (V/us) | Down (V/us) |
|---|---|---|---|
| tt | 1.7 | 14.3 | 17.5 |
| ss_cold | 1.4 | 11.8 | 14.3 |
| ss_hot | 1.4 | 11.8 | 14.3 |
| ff_cold | 2.2 | 18.0 | 22.6 |
| ff_hot | 2.0 | 17.4 | 21.8 |
| ff_hot_lv | 1.9 | 15.8 | 20.5 |
| fs_hot | 1.6 | 13.7 | 16.6 |
| fs_hot_rhigh | 1.3 | 11.1 | 13.4 |

## Supply rejection

PSRR is the gain from the bridge input to the output divided by the gain from vdd to the
output, with the trim pin that is high (code 16) tied to vdd, as when the pins are driven
from the macro's own supply. Ripple on vdd therefore appears at the input divided by this figure.

| Corner | 100 Hz (dB) | 10 kHz (dB) | 1 MHz (dB) |
|---|---|---|---|
| tt | 100.0 | 83.0 | 42.2 |
| ss_cold | 92.9 | 82.2 | 41.5 |
| ss_hot | 108.6 | 83.6 | 42.3 |
| ff_cold | 93.8 | 82.3 | 42.1 |
| ff_hot | 88.9 | 82.5 | 42.7 |
| ff_hot_lv | 81.6 | 79.3 | 42.2 |
| fs_hot | 75.8 | 75.2 | 42.6 |
| fs_hot_rhigh | 78.2 | 77.3 | 42.6 |
