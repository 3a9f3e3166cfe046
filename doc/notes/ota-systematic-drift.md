# preamp_ota: systematic offset drift from M6 matched by Vgs

## What failed

The trim bench without mismatch (`make offset-temperature`, schematic, tt, code 16) reads the offset at the rest point as -11, -156 and -307 uV at -40, 27 and 85 C. That is about -2.4 uV/C before any mismatch, and it stays after the trim, which only moves the offset by a constant. Over the 20 seeds of `signoff run` the trimmed drift lands between 2.18 and 2.98 uV/C against the stretch row's 3 uV/C.

## Cause

M6 (L = 1 um, 0.45 mA) is sized to the mirror's Vgs at 27 C, not to its current density and length (see the mirror-length note). The two devices' Vgs then have different temperature coefficients. In the same run, `load_out - load_diode` moves from +17.5 mV at -40 C to -20.9 mV at 85 C, and divided by a first-stage gain of about 125 this is the 0.3 mV of input offset seen above.

## Attempts

With the mirror cascoded, the offset that `load_out - load_diode` causes is about that difference times gds2/gm1, because M1 and M2 then see different drain voltages. Its drift therefore comes from how differently Vgs3 and Vgs6 move with temperature. Each attempt below is the same three-temperature run at tt, code 16, on a candidate netlist (schematic).

| Attempt | load_out - load_diode, -40 to 85 C | Drift |
|---|---|---|
| cascode alone, M6 191/1 um | -4 to -52 mV | 2.31 uV/C |
| M6 a scaled copy of the mirror, both at L = 2 um | 0 to -31 mV | 1.77 uV/C, but A0 57.5 dB at fs_hot |
| part of M7 on the tail's PTAT gate, so that M6 follows the mirror's current | -36 to -82 mV | 2.37 uV/C |
| mirror widened to 30/4 um | -2 to -41 mV | 1.61 uV/C |

The mirror carries a PTAT current while M6 carries the flat current less the divider's share, so their densities drift apart. The lever that worked best was the mirror's gm/ID. A wide mirror sits closer to M6's weak-inversion temperature behaviour.

## Fix

The mirror is 56/4 um a side (gm/ID about 12.5 against M6's 14.8) with a 70 uA tail. With every block drawn and extracted, `make offset-temperature` (tt, no mismatch) reads -36.4, -84.3 and -136.1 uV at -40, 27 and 85 C at code 16, which is 0.72 and 0.89 uV/C over the two halves. The trimmed drift over the 20 seeds is 1.26 uV/C at worst (`signoff run signoff/preamp.toml`, extracted).
