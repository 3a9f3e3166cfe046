# zinc-bridge: low-noise bridge preamplifier for SKY130

zinc-bridge is a hard macro for a SKY130 pressure-sensor chip. It amplifies a resistive bridge's output by a fixed non-inverting gain of 10 and drives the 5 pF sampling capacitor of a SAR ADC. It is a two-stage Miller amplifier on the 1.8 V devices, compensated for its own feedback factor of 0.1 rather than for unity gain, so its Miller capacitor and input pair are sized for noise and offset instead of for a stability case the chip never has. A 5-bit current DAC on the first-stage load trims the input offset from five static pins.

The bridge arrives at a 0.45 V common mode through about 1 kohm. The feedback divider returns to a 0.40 V reference, so the output rests at 0.90 V and swings from 0.40 V to 1.40 V.

```
                +----------------+  itail   +==============================+
                |  preamp_bias   |--------->||   preamp_ota  (drawn)      ||
                | beta multiplier|  iout    || M1/M2 lvt pair (CC), M5    ||
                | + Vgs/R branch |--------->|| M3/M4 mirror + cascodes,   ||
                |   + start-up   |          || M6 CS, M7 load, Cc mim     ||
                +-------+--------+          ||                            ||
                        | idac     inp o--->|| +                      out ||---+---o out
                        v                   ||                            ||   |  5 pF SAR
                +----------------+    +---->|| - inn                      ||   |
  trim0..4 o--->| preamp_trimdac |    |     +==load_diode=====load_out=====+   |
                +-------+--------+    |            ^               ^           |
                        +-------------|------------+---------------+           |
                                      | fb  +------------------+               |
                                      +-----|  preamp_divider  |<--------------+
                                            | Rf = 9 Rg, 2 kohm|
                                            +---------+--------+
                                                      o ref (0.40 V)
```

`preamp_ota` (double border) is drawn and every sign-off run simulates it from its extraction. The bias, DAC and divider are still simulated from their schematics.

![preamp_ota layout, 83.6 x 149.3 um](doc/preamp_ota_layout.png)

The amplifier's layout (`layout/preamp_ota.py`, picture rendered from the GDS by `layout/render.py`) holds the common-centroid pair (rows ABBA over BAAB, with well taps down its centre), the interdigitated mirror under its cascodes, M6 in its own p-tap ring under the Miller capacitor, and the tail and M7 in the same n-well as the pair.

## Results

The table comes from `signoff run signoff/preamp.toml` in CI: the whole macro with `preamp_ota` from its Magic extraction (capacitance only) and the other three blocks from their schematics, at the five locked corners and three crossings that CI keeps. signoff marks these rows "on the schematic" because three of the four blocks are schematic; its note and its netlist folder show the amplifier taken from the layout. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C), with resistors and capacitors high at ss and low at ff, and the crossings ff_hot_lv (ff, 85 C, 1.62 V, R and C low), fs_hot and fs_hot_rhigh (the kit's fs section, 85 C, 1.62 V, R and C nominal and high).

| Row | Limit | tt | Worst | Worst at | Status | Source |
|---|---|---|---|---|---|---|
| Input noise at 100 kHz | at most 20 nV/rtHz | 14.20 | 17.52 | fs_hot_rhigh | met | extracted core |
| Input noise at 1 kHz | at most 150 nV/rtHz | 41.0 | 48.6 | ff_hot_lv | met | extracted core |
| Loop phase margin, gain 10, 5 pF | at least 55 deg | 71.5 | 68.7 | ff_hot | met | extracted core |
| Open-loop DC gain, divider loading | at least 60 dB | 68.4 | 61.3 | fs_hot | met | extracted core |
| Closed-loop -3 dB bandwidth | at least 3 MHz | 7.11 | 5.32 | fs_hot_rhigh | met | extracted core |
| Gain over the full swing, from power-up | 9.8 to 10.2 | 9.909 | 9.847 | fs_hot | met | extracted core |
| Supply current at rest | at most 0.9 mA | 0.813 | | tt only | met | extracted core |
| Start-up settling, 1 us and 1000 us ramps | at most 20 us | 1.59 | 2.39 | ss_cold, 1 us | met | extracted core |
| Offset after trim, 20 seeds | at most 600 uV | | 95 | seed 9 | met | extracted core |
| Offset before trim, sigma of 20 seeds | reported | 639 uV | | | stretch | extracted core |
| Drift after trim, 20 seeds | at most 3 uV/C | | 1.48 | seed 8 | stretch, met | extracted core |
| Model noise at 100 kHz against transistor .noise | at most 15 % | 0.49 | 0.76 | ss_cold | met | model against extracted core |
| Model end-point gain against the transistors' (project row) | at most 0.2 % | 0.0014 | 0.0086 | fs_hot | met | model against extracted core |

The model (`model/preamp.py`) gives the closed-loop gain against the output level, the offset against trim code and the input noise density from parameters that its bench (`model/bench.py`) takes from block simulations at each corner: gm1 and gm3 from node-level small-signal runs of the amplifier biased by the bias block, A(Vout) at 11 output levels with the divider as load, each pair and mirror unit's thermal factor and flicker terms from its own .noise, the divider's resistances and the DAC's unit current and noise. At tt it gives 13.93 nV/rtHz at 100 kHz against 13.87 from the whole macro's .noise, a gain of 9.9085 against 9.9086 and a step of 190.97 uV against 190.93 uV. The long records it makes (`make model-records`: gain over the swing in fine steps, noise from 10 Hz to 1 MHz, trim over 1000 seeds a corner) are in `doc/records/`.

The drawn amplifier has a configuration of its own, `signoff/preamp_ota.toml`, which passes Magic and KLayout DRC, netgen LVS and the extraction, and holds the amplifier alone (ideal bias currents, the divider as its load) to an open-loop gain of at least 62 dB: 68.6 dB at tt, 70.2 at ss_cold and 66.7 at ff_hot on the extraction. Its planted layout fault (one pair unit's drain strapped to the other side) is caught by LVS.

Nine more crossings (slow at the high supply, both skewed processes, passives against transistors) were run once outside CI with `make crossings` and are recorded in `doc/crossings.md`. Every row is met there too, with at least 61.3 dB of open-loop gain, at most 17.5 nV/rtHz of noise and at least 68.7 degrees of phase margin. Without mismatch the offset drifts 0.73 and 0.89 uV/C over the two halves of the temperature range (`make offset-temperature`, extracted core). Two circuit faults are planted in copies of the project by `signoff run`: the start-up device's gate tied to vss is caught by the start-up row, and Rg drawn as two units in parallel (gain 1 + 1800/301 = 6.98, a slip that also moves the model's gain) is caught by the function row. CI takes about 5 minutes on 8 cores.

The full electrical table, with min, typ and max over every corner and crossing, settling into 5 pF, supply rejection and the supply current's spread with the resistors, is in the [datasheet](doc/datasheet.md), with its typical curves and the trim procedure.

The design changes that closed the crossings are in `doc/notes` and the review table in `doc/design_review.rst`.

## Getting started

The machine needs ngspice, Magic, netgen, KLayout, the sky130A PDK under `$PDK_ROOT`, Python 3 and the `signoff` command on the PATH. Two commands do the rest, including the Python packages (numpy, pytest and gdstk 1.0.3):

| Command | What it does |
|---|---|
| `make sim` | builds the generated netlists and runs every bench on the whole macro at tt, printing its figures |
| `make check` | builds the gm/ID tables, netlists and the amplifier's GDS, runs the project's tests, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending` |

`.ci/run` calls `make check`. Other targets are `make gds` (the amplifier's layout into `build/gds/`), `make layout-png` (the layout picture), `make sizes` (device sizes from the gm/ID tables), `make crossings` (every bench at the crossings of `benches/crossings.toml`), `make ref-sweep` (gain against the resistance in the reference path), `make offset-temperature` (offset at -40, 27 and 85 C without mismatch), `make model-records` (the model's long records into `doc/records/`), `make curves-corners` (settling and supply rejection at every corner, `doc/records/settling-psrr.md`) and `make plots` (the datasheet's curves at tt into `doc/plots/`, which also installs matplotlib). The records and plots are generated files, committed with the scripts that make them.

## Sign-off

`signoff` is a tool the project needs. Its last line is the verdict, and only SIGNOFF PASS is signed off. There are two configurations, and both end in SIGNOFF PASS. `signoff/preamp.toml` (kind models) holds every locked row on the whole macro, the model's agreement rows and the two circuit faults. `signoff/preamp_ota.toml` (kind analog) signs off the drawn amplifier alone, with its DRC, LVS, extraction and layout fault. `signoff/pending` is empty. A row or part that stood there would hold a run at SIGNOFF OPEN at best.

The macro contains no synthesised logic, because the trim code arrives on static pins. No OpenROAD flow, Icarus reset test or logic fault applies to it.

## Ports

| Pin | Direction | Range | Notes |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | |
| vss | ground | 0 V | one substrate ground |
| inp | input | 0.40 to 0.50 V | bridge output through about 1 kohm |
| ref | input | 0.40 V | source of at most 1 ohm, sinks 0 to 0.61 mA |
| out | output | 0.40 to 1.40 V | drives 5 pF and the divider |
| trim0 to trim4 | input | 0 or vdd | static offset code, trim4 is the MSB; a higher code raises the output |

## Repository

| Folder | Contents |
|---|---|
| `ip/` | one hand-written subcircuit a file; `preamp_trimdac.spice` is typed out by `gen_trimdac.py`; `preamp.spice` is the top level, included by the benches |
| `sizing/` | gm/ID and fT sweeps and the sizing script |
| `benches/` | the sign-off benches, the crossing corners (`crossings.toml`), the datasheet's curve benches (`curves.toml`, `curves/`), and each block's own testbench in `blocks/` |
| `trim/` | the production trim procedure and its bench |
| `model/` | the Python model (`preamp.py`), its command bench and its long records |
| `layout/` | the gdstk script that draws `preamp_ota`, and the script that renders its picture |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests, their inputs in `cases/`, planted faults in `faults/` |
| `doc/` | the datasheet, the design review table, the crossing runs, the design notes, the long records (`records/`), the curves and their script (`plots/`) and the layout picture |
