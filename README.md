# zinc-bridge: low-noise bridge preamplifier for SKY130

zinc-bridge is a hard macro for a SKY130 pressure-sensor chip. It amplifies a resistive bridge's output by a non-inverting gain of 10, or of 20 with the `gain20` pin high, and drives the 5 pF sampling capacitor of a SAR ADC. It is a two-stage Miller amplifier on the 1.8 V devices, compensated for its own feedback factor rather than for unity gain, so its Miller capacitor and input pair are sized for noise and offset instead of for a stability case the chip never has. At gain 20 the feedback factor halves, so the same pin switches half of the Miller capacitor out and the loop keeps its crossover. A 5-bit current DAC on the first-stage load trims the input offset from five static pins.

The bridge arrives at a 0.45 V common mode through about 1 kohm. The feedback divider returns to a reference at the ref pin, 0.40 V at gain 10 and 0.4263 V at gain 20, so the output rests at 0.90 V and swings from 0.40 V to 1.40 V in either mode (input 0.40 to 0.50 V at gain 10, 0.425 to 0.475 V at gain 20).

```
                +----------------+  itail   +------------------------------+
                |  preamp_bias   |--------->|          preamp_ota          |
                | beta multiplier|  iout    | M1/M2 lvt pair (CC), M5 tail |
                | + Vgs/R branch |--------->| M3/M4 mirror + cascodes,     |
                |   + start-up   |          | M6 CS, M7 load, Cc in halves |
                +-------+--------+          |            gain20 o--> switch|
                        | idac     inp o--->| +                        out |---+---o out
                        v                   |                              |   |  5 pF SAR
                +----------------+    +---->| - inn                        |   |
  trim0..4 o--->| preamp_trimdac |    |     +--load_diode------load_out----+   |
                +-------+--------+    |            ^               ^           |
                        +-------------|------------+---------------+           |
                                      | inn +------------------------+         |
                                      +-----| preamp_divider         |<--------+
                               gain20 o---->| Rf 1800 | tap10 | Rm 100|
                                            | tap20 | Rg 100, switch |
                                            +-----------+------------+
                                                        o ref (0.40 / 0.4263 V)
```

Every block is drawn, and the macro is assembled from them with its pins at the edges, its supply straps and a LEF abstract. It is 203.19 x 270.35 um (54,932 um2).

![preamp macro layout, 203.19 x 270.35 um](doc/preamp_layout.png)

The trim DAC sits at the lower left, the amplifier beside it, the divider (turned and mirrored, so that it runs up the amplifier's right side) at the amplifier's right and the bias above the DAC and the amplifier. Metal 5 carries vss along the bottom edge and vdd along the top. inp, the five trim pins and gain20 leave at the bottom edge, out and ref at the right edge. Each block is drawn by one script in `layout/` on shared primitives (`layout/primitives.py`), and `layout/preamp.py` places the four and wires them. The pin map and each block's matching are in the [datasheet](doc/datasheet.md#layout).

## Results

The table comes from `signoff run signoff/preamp.toml`, as CI runs it: the whole macro with every block simulated from its Magic extraction (capacitance only), the wiring between the blocks added from the top level's extraction (`benches/wiring.spice`), at the five locked corners and three crossings that CI keeps. The corners are tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C), with resistors and capacitors high at ss and low at ff, and the crossings ff_hot_lv (ff, 85 C, 1.62 V, R and C low), fs_hot and fs_hot_rhigh (the kit's fs section, 85 C, 1.62 V, R and C nominal and high). Every bench runs both gains. The gain-20 rows are the project's own, with the specification's limit of the matching gain-10 row, except the gain window, which comes from the gain-20 budget in the [datasheet](doc/datasheet.md#gain-20).

| Row | Limit | tt, gain 10 | Worst, gain 10 | tt, gain 20 | Worst, gain 20 | Worst at | Status | Source |
|---|---|---|---|---|---|---|---|---|
| Input noise at 100 kHz | at most 20 nV/rtHz | 14.28 | 17.66 | 14.23 | 17.60 | fs_hot_rhigh | met | extracted |
| Input noise at 1 kHz | at most 150 nV/rtHz | 40.9 | 48.5 | 40.8 | 48.5 | ff_hot_lv | met | extracted |
| Loop phase margin, 5 pF | at least 55 deg | 71.8 | 69.0 | 73.4 | 71.6 | ff_hot | met | extracted |
| Open-loop DC gain, divider loading, at rest (0.90 V) | at least 60 dB | 69.1 | 63.3 | | | fs_hot | met | extracted |
| Closed-loop -3 dB bandwidth, at rest (0.90 V) | at least 3 MHz | 6.51 | 4.86 | 5.12 | 3.90 | fs_hot_rhigh | met at rest; gain 20 fails near the top of the swing at fs_hot_rhigh and ss_hot | extracted |
| Gain over the full swing, from power-up | 9.8 to 10.2; 19.2 to 20.4 | 9.912 | 9.881 | 19.67 | 19.54 | fs_hot | met | extracted |
| Supply current at rest | at most 0.9 mA | 0.799 | | 0.799 | | tt only | met | extracted |
| Start-up settling, 1 us and 1000 us ramps | at most 20 us | 1.98 | 2.88 | 2.01 | 2.93 | ss_cold, 1 us | met | extracted |
| Start from zero current, supply up (project row) | at most 20 us | 1.81 | 2.35 | | | ss_hot | met | extracted |
| Mode change, gain20 and ref toggled, to 1 mV (project row) | at most 2 us | 0.31 | 0.43 | | | fs_hot_rhigh | met | extracted |
| Offset after trim, 20 seeds | at most 600 uV | | 89.8 | | 103.4 | ref 1 mV low | met | extracted |
| Offset before trim, sigma of 20 seeds | reported | 533 uV | | | | | stretch | extracted |
| Drift after trim, 20 seeds | at most 3 uV/C | | 1.71 | | | seed 12 | stretch, met | extracted |
| Model noise at 100 kHz against transistor .noise | at most 15 % | 0.50 | 0.83 | 0.51 | 0.83 | ss_cold | met | model against extracted |
| Model end-point gain against the transistors' (project row) | at most 0.2 % | 0.004 | 0.054 | 0.011 | 0.051 | fs_hot | met | model against extracted |

At gain 20 the trim runs with the reference at both ends of its 1 mV tolerance, each with its own code; the worse end is shown. The open-loop gain is the amplifier's into the same 2 kohm divider in either mode, so it is not repeated.

The model (`model/preamp.py`) gives the closed-loop gain against the output level at either tap, the loop crossover with the Miller capacitance in use, the offset against trim code and the input noise density. Its bench (`model/bench.py`) takes every parameter from a block simulated alone at each corner: the bias block's three output currents from its own deck, the amplifier alone on ideal currents at those values with the divider block as its load and the loop closed for DC only (A(Vout) at 11 output levels in each mode, gm1, gm3, its own offset and the Miller capacitance from out to load_out with the half in and out), each pair and mirror unit's thermal factor and flicker terms from its own .noise, the divider's three resistances and each tap switch's resistance from its pins alone, and the DAC alone (its unit current, its noise and its imbalance at code 16). The whole macro is simulated only as the comparison. At tt, code 16, the model gives a gain of 9.912 against the macro's 9.912 and 19.668 against 19.666 at gain 20, and 13.96 nV/rtHz at 100 kHz at gain 20 against the macro's 13.89. The model's crossover, beta gm1/(2 pi Cc) with the Miller capacitance measured on the amplifier alone, reads 5.98 and 5.42 MHz at tt against the loop bench's 4.43 and 3.64 MHz: it leaves out the input and feedback nodes' poles and the second pole, so it is printed beside the rows and gates nothing. The long records (`make model-records`: gain over the swing in fine steps, noise from 10 Hz to 1 MHz, trim over 1000 seeds a corner) are in `doc/records/`.

Each drawn block has a configuration of its own, of kind analog at tt, ss_cold and ff_hot, which passes Magic and KLayout DRC, netgen LVS and the extraction and holds rows of the block alone:

| Configuration | Row | tt | ss_cold | ff_hot | Limit |
|---|---|---|---|---|---|
| `signoff/preamp_ota.toml` | open-loop gain, ideal bias currents, divider load | 69.49 dB | 70.96 dB | 67.72 dB | at least 62 dB |
| `signoff/preamp_bias.toml` | itail into a held tail diode | 9.91 uA | 7.23 uA | 13.22 uA | 7.2 to 19 uA |
| `signoff/preamp_trimdac.toml` | step across the major carry, in LSB | 0.998 | 0.997 | 0.999 | 0.92 to 1.25 |
| `signoff/preamp_divider.toml` | gain that tap10 sets, 1 ohm reference | 9.950 | 9.955 | 9.943 | 9.92 to 9.99 |
| `signoff/preamp_divider.toml` | gain that tap20 sets, 1 ohm reference | 19.819 | 19.836 | 19.795 | 19.70 to 19.85 |
| `signoff/preamp_divider.toml` | tap10's path to ref less Rf/9, magnitude, rc extraction | 0.126 ohm | 0.126 ohm | 0.126 ohm | at most 0.2 ohm |
| `signoff/preamp_divider.toml` | tap20's path to ref less (Rf + Rm)/19, magnitude, rc extraction | 0.035 ohm | 0.035 ohm | 0.035 ohm | at most 0.2 ohm |
| `signoff/preamp_divider.toml` | on-resistance of each tap switch, tap at 0.50 V, rc extraction | 54.5 ohm | 77.5 ohm | 50.0 ohm | at most 100 ohm |
| `signoff/preamp_macro.toml` | gain over the swing, flat extraction of the whole macro | 9.912 | | | 9.8 to 10.2 |

`signoff/preamp_macro.toml` lists the four blocks and the top level, and checks the assembled macro's DRC, LVS, extraction and LEF. The amplifier's planted layout fault (one pair unit's drain strapped to the other side) is caught by LVS. Three circuit faults are planted in copies of the project by `signoff run signoff/preamp.toml`, each a slip made in a netlist and drawn as designed, so the copy is rebuilt with `make gds` and still passes LVS: the start-up device's gate tied to vss is caught by the start-up rows (from a ramp, and from the zero-current state with the supply up), one of Rg's six units left as a dummy (gain 1 + 1800/(100 + 120 + 1) = 9.14, a slip that also moves the model's gain, `doc/records/model-rg-fault.md`) by the function row, and the tap switches' gates swapped (gain 20 with gain20 low) by the function row.

Twelve more crossings (slow at the high supply, both skewed processes, passives against transistors, and the first cut's three misses that CI now keeps) were run outside CI on the drawn macro and are recorded in `doc/crossings.md`, at both gains. CI (`.ci/run`) prints its time: on a clean clone with an empty HOME it took 2392 s (about 40 minutes, over the 30-minute aim) on 8 cores, against 937 s for the run before it with the same benches and netlists of the same size, with every configuration at SIGNOFF PASS, 180 tests passed and the wiring file unchanged by `make wiring`.

The full electrical table, with min, typ and max over every corner and crossing at both gains, the gain-20 budget, settling into 5 pF, supply rejection and the supply current's spread with the resistors, is in the [datasheet](doc/datasheet.md), with its typical curves, its pin map and the trim procedure.

The design changes that closed the crossings and the drawing are in `doc/notes` and the review table in `doc/design_review.rst`.

## Getting started

The machine needs ngspice, Magic, netgen, KLayout, the sky130A PDK under `$PDK_ROOT`, Python 3 and the `signoff` command on the PATH. Two commands do the rest, including the Python packages (numpy, pytest and gdstk 1.0.3):

| Command | What it does |
|---|---|
| `make sim` | builds the generated netlists and every block's GDS, and runs every bench on the whole macro at tt, printing its figures |
| `make check` | builds the gm/ID tables, netlists, GDS and LEF, runs the project's tests, runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending` |

`.ci/run` runs `make sim` and then `make check`, then `make wiring`, and fails if `benches/wiring.spice` no longer matches the drawn top level. Other targets are `make gds` (every block and the assembled macro into `build/gds/`), `make lef` (the macro's abstract into `build/lef/`), `make wiring` (extracts the five cells and types out `benches/wiring.spice`, the wiring's capacitance that the benches add), `make layout-png` (the layout pictures), `make ota-rc` (the amplifier with wire resistance extracted, `doc/records/preamp-ota-rc.md`), `make sizes` (device sizes from the gm/ID tables), `make crossings` (every bench at the crossings of `benches/crossings.toml`), `make ref-sweep` (gain against the resistance in the reference path), `make offset-temperature` (offset at -40, 27 and 85 C without mismatch), `make model-records` (the model's long records into `doc/records/`), `make curves-corners` (settling and supply rejection at every corner, `doc/records/settling-psrr.md`) and `make plots` (the datasheet's curves at tt into `doc/plots/`, which also installs matplotlib). The records, plots and `benches/wiring.spice` are generated files, committed with the scripts that make them.

## Sign-off

`signoff` is a tool the project needs. Its last line is the verdict, and only SIGNOFF PASS is signed off. There are six configurations, and every one ends in SIGNOFF PASS. `signoff/preamp.toml` (kind models) holds every locked row on the whole macro with its blocks extracted, the gain-20 rows, the start from zero current, the mode change, the model's agreement rows at both gains and the three circuit faults. `signoff/preamp_macro.toml` (kind analog) checks the assembled macro's DRC, LVS, extraction and LEF, and its gain on the flat extraction. `signoff/preamp_ota.toml`, `preamp_bias.toml`, `preamp_trimdac.toml` and `preamp_divider.toml` (kind analog) sign off each drawn block alone. `signoff/pending` holds no row of a configuration: every row is met. It lists the chopped mode and its logic as parts not built yet, under keys of the project's own, which no configuration judges. A failing row listed there would hold a run at SIGNOFF OPEN at best.

The macro contains no synthesised logic yet, because the trim code and the gain arrive on static pins. The chopped mode will bring a logic block with its flow, reset test and logic fault.

## Ports

| Pin | Direction | Range | Layer and place on the macro's edge | Notes |
|---|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | met5 strap along the top edge, 3 um | |
| vss | ground | 0 V | met5 strap along the bottom edge, 3 um | one substrate ground |
| inp | input | 0.40 to 0.50 V (gain 10), 0.425 to 0.475 V (gain 20) | met3, bottom edge, x 118.45 | bridge output through about 1 kohm |
| ref | input | 0.40 V (gain 10), 0.4263 V within 1 mV (gain 20) | met3, right edge, y 50.40 to 130.61 | source of at most 1 ohm; sinks 0 to 0.61 mA at gain 10; sinks up to 0.59 mA and sources up to 16 uA at gain 20 |
| out | output | 0.40 to 1.40 V | met4, right edge, y 83.50 to 85.10 | drives 5 pF and the divider |
| trim0 to trim4 | input | 0 or vdd | met2, bottom edge, x 40.20, 29.90, 50.50, 35.05, 45.35 | static offset code, trim4 is the MSB; a higher code raises the output |
| gain20 | input | 0 or vdd | met2, bottom edge, x 55.65 | static; high selects gain 20 and switches half of Cc out |

Places are in um from the macro's lower left corner, which is the GDS origin. The LEF (`make lef`) gives the same shapes, with every pin's direction and use and each routing layer blocked over the macro.

## Repository

| Folder | Contents |
|---|---|
| `ip/` | one hand-written subcircuit a file; `preamp_trimdac.spice` is typed out by `gen_trimdac.py`; `preamp.spice` is the top level, included by the benches and compared with the assembled layout |
| `sizing/` | gm/ID and fT sweeps and the sizing script |
| `benches/` | the sign-off benches, each block's own sign-off bench, the wiring between the blocks (`wiring.spice`, typed out by `wiring.py`), the crossing corners (`crossings.toml`), the datasheet's curve benches (`curves.toml`, `curves/`), and the design testbenches of the amplifier, the bias and the DAC in `blocks/` |
| `trim/` | the production trim procedure and its bench |
| `model/` | the Python model (`preamp.py`), its command bench and its long records |
| `layout/` | the drawing primitives, one gdstk script a cell and one for the assembled macro, the LEF script for Magic and its check, the tap test and the picture renderer |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `tests/` | unit tests, their inputs in `cases/`, planted faults in `faults/` |
| `doc/` | the datasheet, the design review table, the crossing runs, the design notes, the long records (`records/`), the curves and their script (`plots/`) and the layout pictures |
