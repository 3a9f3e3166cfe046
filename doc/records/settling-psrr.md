# Settling and supply rejection over the corners

Made by `make curves-corners`, which runs these two commands at every corner of
`signoff/preamp.toml` (tt, ss_cold, ss_hot, ff_cold, ff_hot, ff_hot_lv, fs_hot, fs_hot_rhigh):

```
signoff sim benches/curves.toml curve_step --corner NAME -j 1 --out build/curves/corners/NAME/curve_step
signoff sim benches/curves.toml curve_psrr --corner NAME -j 1 --out build/curves/corners/NAME/curve_psrr
```

The figures come from transistor-level simulation of the whole macro at trim code 16 without
mismatch, with `preamp_ota` from its Magic extraction (capacitance only) and the bias, trim DAC
and divider from their schematics.

## Step response

The bridge input is driven through 1 kohm with 20 ns edges, and the output drives 5 pF. The small
step raises the input by 10 mV from its 0.45 V rest, so the output moves by about 100 mV. The
full-swing steps take the input from 0.40 to 0.50 V and back, so the output crosses its whole
0.40 to 1.40 V range. Settling is counted from the start of the input edge until the output
stays within 1 mV, or within 1 % of the step, of its final level. For the small step the two
bands are nearly the same. The 1 ns ceiling on the time step limits the resolution to 1 ns.

| Corner | Condition | Small, 1 mV (ns) | Small, 1 % (ns) | Up, 1 mV (ns) | Up, 1 % (ns) | Down, 1 mV (ns) | Down, 1 % (ns) |
|---|---|---|---|---|---|---|---|
| tt | tt, 1.80 V, 27 C | 100 | 100 | 320 | 208 | 254 | 98 |
| ss_cold | ss, 1.62 V, -40 C, RC high | 120 | 120 | 342 | 216 | 264 | 118 |
| ss_hot | ss, 1.62 V, 85 C, RC high | 124 | 124 | 398 | 250 | 306 | 122 |
| ff_cold | ff, 1.98 V, -40 C, RC low | 124 | 126 | 252 | 172 | 200 | 104 |
| ff_hot | ff, 1.98 V, 85 C, RC low | 140 | 140 | 298 | 194 | 236 | 118 |
| ff_hot_lv | ff, 1.62 V, 85 C, RC low | 150 | 150 | 336 | 238 | 250 | 126 |
| fs_hot | fs, 1.62 V, 85 C | 106 | 106 | 356 | 232 | 272 | 104 |
| fs_hot_rhigh | fs, 1.62 V, 85 C, RC high | 132 | 132 | 412 | 258 | 310 | 132 |

Slew is the mean slope of the output between 20 % and 80 % of each step. The small step
rises at the amplifier's linear rate, so a full-swing slope near ten times the small one
means the output is still settling linearly rather than slewing.

| Corner | Small (V/us) | Up (V/us) | Down (V/us) |
|---|---|---|---|
| tt | 1.8 | 15.7 | 18.8 |
| ss_cold | 1.5 | 13.0 | 15.5 |
| ss_hot | 1.5 | 13.0 | 15.4 |
| ff_cold | 2.3 | 19.6 | 24.1 |
| ff_hot | 2.2 | 19.0 | 23.3 |
| ff_hot_lv | 2.0 | 17.4 | 21.9 |
| fs_hot | 1.7 | 15.1 | 17.8 |
| fs_hot_rhigh | 1.4 | 12.3 | 14.4 |

## Supply rejection

PSRR is the gain from the bridge input to the output divided by the gain from vdd to the
output, with the trim pin that is high (code 16) tied to vdd, as when the pins are driven
from the macro's own supply. Ripple on vdd therefore appears at the input divided by this figure.

| Corner | 100 Hz (dB) | 10 kHz (dB) | 1 MHz (dB) |
|---|---|---|---|
| tt | 95.7 | 81.2 | 41.0 |
| ss_cold | 93.1 | 80.5 | 40.3 |
| ss_hot | 100.3 | 81.3 | 40.8 |
| ff_cold | 92.8 | 81.1 | 41.1 |
| ff_hot | 101.3 | 81.9 | 41.6 |
| ff_hot_lv | 90.5 | 80.8 | 40.9 |
| fs_hot | 89.0 | 80.9 | 41.1 |
| fs_hot_rhigh | 87.6 | 80.8 | 41.1 |
