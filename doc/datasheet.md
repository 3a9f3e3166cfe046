# zinc-bridge: low-noise bridge preamplifier for SKY130

## Description

zinc-bridge is an analog hard macro that amplifies the output of a resistive pressure bridge by a non-inverting gain of 10, or of 20 with the `gain20` pin high, and drives the 5 pF sampling capacitor of a SAR ADC. It is a two-stage Miller amplifier on the kit's 1.8 V devices, with a PMOS input pair, an NMOS common-source second stage and a MIM Miller capacitor. The amplifier is compensated for its own feedback factor rather than for unity gain, so its bandwidth and noise current are not spent on a stability case the chip never has. At gain 20 the feedback factor halves, so the pin also switches half of the Miller capacitor out and the loop crossover stays near where it is at gain 10. A 5-bit current DAC on the first-stage load trims the input offset from five static pins, and an on-chip polysilicon divider with two switched taps sets the gain.

The bridge arrives at a 0.45 V common mode. The divider returns to the ref pin, 0.40 V at gain 10 and 0.4263 V at gain 20, so the output rests at 0.90 V and swings from 0.40 to 1.40 V in both modes, over an input range of 0.40 to 0.50 V at gain 10 and 0.425 to 0.475 V at gain 20.

### Features

- Input noise 14.3 nV/rtHz at 100 kHz and 41 nV/rtHz at 1 kHz (typical, either gain), at most 17.7 nV/rtHz at 100 kHz over every corner and crossing run
- Gain of 10 or 20 from a pin, set by a matched res_high_po divider: 9.88 to 9.93 and 19.54 to 19.72 over the full output swing
- Phase margin of 69.0 degrees or more at gain 10 and 71.6 at gain 20 with 5 pF, closed-loop bandwidth of 4.86 and 3.90 MHz or more at the rest point
- Offset trimmed to within 90 uV at gain 10 and 103 uV at gain 20 from a 533 uV (one sigma) spread, 195 uV a code, by a 5-bit DAC set by pins
- Trimmed offset drift of at most 1.7 uV/C over 20 mismatch seeds
- 0.80 mA from 1.8 V (typical) in either mode, self-biased reference with start-up, settled 2.9 us after the supply ramp at worst; a change of mode settles to 1 mV in 0.43 us at worst
- Supply 1.62 to 1.98 V, -40 to 85 C
- Hard macro of 203.19 x 270.35 um with a LEF abstract, every block drawn and extracted

## How the figures were made

Every figure below names its source. Unless it says "model", it comes from ngspice on the whole macro with every block simulated from its Magic extraction (capacitance only) and the wiring between the blocks added as the top level's extraction gives it (`benches/wiring.spice`). This is written "extracted" in the tables. The bench feeds the input through 1 kohm with 20 ns edges and the reference through 1 ohm, and loads the output with 5 pF. Noise excludes the source resistor. Every whole-macro bench runs gain 10 and then gain 20 (gain20 at vdd and the reference at 0.4263 V).

| Key | Run | Conditions |
|---|---|---|
| CI | `signoff run signoff/preamp.toml` | tt, ss_cold, ss_hot, ff_cold, ff_hot, ff_hot_lv, fs_hot, fs_hot_rhigh; mismatch rows over 20 seeds at tt |
| X | `make crossings`, recorded in `doc/crossings.md` | nine more crossings: ss_cold_hv, ss_hot_hv, sf_cold, sf_hot, fs_cold, tt_rc_high, tt_rc_low, ss_cold_rc_low, ff_hot_rc_high |
| C | `make curves-corners`, recorded in `doc/records/settling-psrr.md` | the eight corners of CI, no mismatch, gain 10 |
| P | `make plots` (curves at tt, below) | tt, no mismatch, gain 10 |
| M | `make model-records`, recorded in `doc/records/model-*.md`, and the `model` bench in CI | the eight corners of CI, model |
| R | `make ref-sweep` | tt, reference path of 0, 1, 2 and 5 ohm |
| T | `make offset-temperature` | tt, no mismatch, -40, 27 and 85 C |
| G | `signoff sim signoff/preamp.toml transient --corner tt --at temp=-40,27,85` | tt, no mismatch, -40, 27 and 85 C |

The corners pair process with supply and temperature: tt (1.8 V, 27 C), ss_cold (1.62 V, -40 C), ss_hot (1.62 V, 85 C), ff_cold (1.98 V, -40 C) and ff_hot (1.98 V, 85 C), with R and C high at ss and low at ff. The crossings add the skewed processes, the other supply at each process and the passives skewed against the transistors. Min and max below are taken over all the conditions of the runs named, and typ is tt.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| vdd | supply | 1.62 to 1.98 V | supply |
| vss | ground | 0 V | ground and substrate |
| inp | input | 0.40 to 0.50 V (gain 10), 0.425 to 0.475 V (gain 20) | non-inverting input, from the bridge through about 1 kohm |
| ref | input | 0.40 V (gain 10), 0.4263 V (gain 20) | foot of the feedback divider; see the reference rows below |
| out | output | 0.40 to 1.40 V | amplifier output, drives the ADC's sampling capacitor |
| trim0 to trim4 | input | 0 or vdd | offset trim code, trim4 the MSB; a higher code raises the output |
| gain20 | input | 0 or vdd | static; high selects gain 20 and switches half of the Miller capacitor out |

## Absolute maximum ratings

The macro has no protection of its own and has not been simulated outside its operating conditions. Its ratings are those of the kit's 1.8 V MOS devices, MIM capacitor and res_high_po resistors, which the chip's integrator takes from the kit's documentation. The highest supply simulated is 1.98 V.

## Recommended operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage vdd | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Input common mode at inp | 0.40 | 0.45 | 0.50 | V |
| Source resistance at inp | | 1 | | kohm |
| Reference voltage at ref, gain 10 | | 0.40 | | V |
| Reference voltage at ref, gain 20 | 0.4253 | 0.4263 | 0.4273 | V |
| Reference source resistance, up to the closed-loop bandwidth | | | 1 | ohm |
| Load capacitance at out | | 5 | | pF |
| Trim and gain20 pin levels | 0 | | vdd | V |

### Reference

| Parameter | Gain 10 | Gain 20 | Unit |
|---|---|---|---|
| Level for an output at rest of 0.90 V | 0.40 | (20 x 0.45 - 0.90)/19 = 0.4263 | V |
| Tolerance the trim is run at | | +/-1 | mV |
| Current sunk, out at 1.40 V, R low (ff_cold) | 0.60 | 0.58 | mA |
| Current sourced, out at 0.40 V, R low (ff_cold) | 0 | 15.8 | uA |
| Source resistance, up to the closed-loop bandwidth | at most 1 | at most 1 | ohm |
| Input error for 1 mV of reference error | 0.9 | 0.95 | mV |

The currents are the output's excursion from the reference over the divider's resistance at ff_cold (1667 ohm from the model bench's divider run, extracted), the lowest of the corners. Every gain-20 trim row is run with the reference at both ends of its tolerance.

## Electrical characteristics

vdd 1.62 to 1.98 V, -40 to 85 C, trim code 16 unless stated, 5 pF load, input through 1 kohm, reference through 1 ohm.

| Parameter | Conditions | Gain 10 min | typ | max | Gain 20 min | typ | max | Unit | Source |
|---|---|---|---|---|---|---|---|---|---|
| Input noise density | 100 kHz, worst of codes 0, 16, 31 | 11.37 | 14.28 | 17.66 | 11.33 | 14.23 | 17.60 | nV/rtHz | CI, X, extracted |
| Input noise density | 1 kHz, worst of codes 0, 16, 31 | 32.6 | 40.9 | 48.5 | 32.6 | 40.8 | 48.5 | nV/rtHz | CI, X, extracted |
| Input noise, integrated | 10 Hz to 1 MHz, code 16 | 11.41 | 14.33 | 17.69 | | | | uV rms | M, model |
| Open-loop DC gain | divider as load, out at rest (0.90 V) | 63.3 | 69.1 | 71.1 | same amplifier and load | | | dB | CI, X, extracted |
| Loop phase margin | 5 pF | 69.0 | 71.8 | 74.2 | 71.6 | 73.4 | 75.2 | deg | CI, X, extracted |
| Loop crossover | 5 pF, out at rest (0.90 V) | 3.39 | 4.43 | 5.83 | 2.81 | 3.64 | 4.75 | MHz | CI, X, extracted |
| Closed-loop bandwidth | -3 dB, 5 pF, from 1 kohm, out at rest (0.90 V) | 4.86 | 6.51 | 8.77 | 3.90 | 5.12 | 6.81 | MHz | CI, X, extracted |
| Closed-loop gain | end points of the full swing, 0.40 to 1.40 V out | 9.881 | 9.912 | 9.925 | 19.54 | 19.67 | 19.72 | V/V | CI, X, extracted |
| Gain error | against 10 or 20 | -1.19 | -0.88 | -0.75 | -2.29 | -1.67 | -1.43 | % | CI, X, extracted |
| Gain error of the amplifier | against the divider's own ratio, end points | 0.32 | 0.38 | 0.76 | 0.63 | 0.72 | 1.44 | % | M, model |
| Gain nonlinearity | largest departure from the end-point line, input-referred | -66 | -38 | +20 | -60 | -36 | -24 | uV | M, model |
| Gain drift | tt, -40 to 85 C, end points | | -5.9 | | | -12.4 | | ppm/C | G, extracted |
| Output at rest | inp at 0.45 V | 0.896 | 0.898 | 0.899 | 0.893 | 0.897 | 0.899 | V | CI, X, extracted |
| Zero-signal error at the rest point | (Vout(0.45 V) - 0.90 V)/G, code 16, no mismatch | -386 | -206 | -90 | -342 | -170 | -57 | uV | CI, X, extracted |
| Input offset, two-point fit | (Vout(0.40 V) - 0.40 V)/G, G from the 0.40 and 0.50 V points, code 16, no mismatch | +121 | +205 | +327 | | | | uV | CI, X, extracted |
| Offset before trim, spread | code 16, one sigma, 20 seeds at tt | | 533 | | | | | uV | CI, extracted |
| Offset after trim | zero-signal error at the rest point, magnitude, 20 seeds at tt, each gain's own code | | | 90 | | | 103 | uV | CI, extracted |
| Offset after trim | magnitude, 1000 seeds at each corner, ideal DAC | | 97 | 110 | | | | uV | M, model |
| Trim step | one code | 186 | 195 | 220 | | 195 | | uV | M, model; CI |
| Trim range | raw offset at code 16 that a code of 0 to 31 can null, tt | | -2.92 to +3.12 | | | -2.92 to +3.12 | | mV | T, extracted |
| Offset drift after trim | -40 to 85 C, 20 seeds at tt | | | 1.71 | | | | uV/C | CI, extracted |
| Offset drift, no mismatch | -40 to 27 C and 27 to 85 C, magnitude | | 0.93, 1.19 | | | | | uV/C | T, extracted |
| Supply current | at rest, divider included | 0.671 | 0.799 | 0.976 | 0.671 | 0.799 | 0.976 | mA | CI, X, extracted |
| Supply rejection | 100 Hz, referred to the input | 75.8 | 100.0 | 108.6 | | | | dB | C, extracted |
| Supply rejection | 10 kHz | 75.2 | 83.0 | 83.6 | | | | dB | C, extracted |
| Supply rejection | 1 MHz | 41.5 | 42.2 | 42.7 | | | | dB | C, extracted |
| Settling, small step | input +10 mV, out from rest (0.90 V) to within 1 mV | 106 | 106 | 164 | | | | ns | C, extracted |
| Settling, full swing up | out 0.40 to 1.40 V, within 1 mV | 268 | 346 | 448 | | | | ns | C, extracted |
| Settling, full swing down | out 1.40 to 0.40 V, within 1 mV | 212 | 270 | 334 | | | | ns | C, extracted |
| Output slope, full swing | 20 % to 80 %, rising and falling | 11.1 | 14.3, 17.5 | 22.6 | | | | V/us | C, extracted |
| Start-up | end of the supply ramp to out within 20 mV of 0.90 V, slower of a 1 us and a 1000 us ramp | 1.49 | 1.98 | 2.88 | 1.53 | 2.01 | 2.93 | us | CI, X, extracted |
| Start from zero current | reference held off, supply up, release to out within 20 mV of 0.90 V | 1.32 | 1.81 | 2.35 | | | | us | CI, X, extracted |
| Mode change | gain20 and ref toggled together, at rest and at both ends of the gain-20 swing, to within 1 mV | 0.24 | 0.31 | 0.43 | | | | us | CI, X, extracted |

Notes on the table:

- Near the top of the swing M6 carries less current, so the open-loop gain, the crossover and the bandwidth are lower there. At gain 20 the closed-loop bandwidth falls below 3 MHz at fs_hot_rhigh and ss_hot with the output at 1.40 V.
- The two offset rows measure different things. The zero-signal error is the output's distance from 0.90 V with the input at its rest level, referred to the input; it is what the production trim nulls, and it is the figure of the offset rows in CI. The two-point input offset is the input error at the reference level, from the line through the outputs at 0.40 and 0.50 V. At tt they are 0.41 mV apart, nearly all of it the gain error seen from the rest point, 0.05 V x (10 - G)/G = 0.44 mV.
- At gain 20 the trim rows of CI run at both ends of the reference's +/-1 mV tolerance, each with the code found there: at most 103 uV with the reference 1 mV low and 82 uV with it 1 mV high. The codes found span 5 to 25 over the 20 seeds.
- The noise rows of CI and X take the worst of codes 0, 16 and 31. At code 16 alone the tt figures are 13.94 and 40.46 nV/rtHz at gain 10 (M, whole macro), which the model's 14.01 and 40.70 nV/rtHz match within 0.5 % and 0.6 %. At gain 20 the divider's share falls from 1.73 to 1.25 nV/rtHz (1900 ohm in parallel with 100 ohm in place of 1800 with 200), and the tap switch adds 0.78 nV/rtHz (model, tt).
- The supply current follows 1/R of the kit's res_high_po, because the bias sets its currents across a resistor and the divider draws (Vout - Vref)/2 kohm. Budget 1.0 mA for the macro: tt transistors with R low draw 0.951 mA, ss at -40 C and 1.62 V with R low draw 0.976 mA, and ff at 85 C and 1.98 V with R high draw 0.671 mA (X). The mode does not change it.
- The gain drift comes from the amplifier's loop gain, which falls as it warms (9.9151 at -40 C, 9.9117 at 27 C and 9.9078 at 85 C at gain 10; 19.680, 19.666 and 19.649 at gain 20); the divider's ratio does not move, since its units match.
- The trim step row gives the range over the eight corners. The production trim runs at tt.
- The systematic drift without mismatch rose from 0.72 and 0.89 uV/C to 0.93 and 1.19 uV/C when M6 was widened for open-loop gain at the hot, low-supply corners (`doc/notes/ota-a0-margin.md`); the trimmed drift over 20 seeds stays within its 3 uV/C row.

## Gain 20

The divider is fifteen identical 600 ohm units: Rf (three in series, 1800 ohm) from out to tap10, Rm (six in parallel, 100 ohm) from tap10 to tap20, and Rg (six in parallel, 100 ohm) from tap20 to ref. With gain20 low an NMOS switch connects tap10 to inn, and the gain is 1 + Rf/(Rm + Rg + Rref); with gain20 high a second switch connects tap20, and the gain is 1 + (Rf + Rm)/(Rg + Rref). inn carries no DC, so the switches' resistance (54.5 ohm at tt and 77.5 ohm at ss_cold on the rc extraction) adds noise but no gain error. The total stays 2 kohm, so the supply current and the output's load do not change with the mode.

At gain 20 the feedback factor halves, and the crossover beta gm1/(2 pi Cc) would halve with it. Cc is therefore two 22 x 11 um MIM halves, and the half that leaves at gain 20 is switched on its load_out side by an NMOS (20/0.5 um), with its loose plate held at vss by a clamp. M6's gate-drain capacitance stays in parallel with the fixed half, so the gain-20 crossover sits about 17 % below the gain-10 one (3.64 against 4.43 MHz at tt, CI), and the phase margin rises rather than falls.

The gain budget at gain 20 was set before any run, and the window of the gain row, 19.2 to 20.4, is the project's own. Its parts at the worst corner, fs_hot:

| Part | Gain | Source |
|---|---|---|
| Divider alone, no reference path, 1 + 1900/100 | 20.00 | by hand |
| With the port's 1 ohm (the macro's own tap20 wiring reads -0.035 ohm and is not credited) | 19.81 | divider rows, rc extraction (19.795 to 19.836 over three corners) |
| Amplifier's loop error over the swing, 0.63 % (ss_cold) to 1.44 % (fs_hot) | 19.53 | M, model |
| Whole macro, end points of the swing | 19.54 | CI, extracted |
| Divider mismatch, about 0.2 % | | not simulated |

Every ohm between tap20 and the reference costs 0.94 % of gain, twice as much as at gain 10 (R: 19.851, 19.666, 19.485 and 18.963 with 0, 1, 2 and 5 ohm). A centred ratio is not possible with identical units, since one unit more or fewer in the tap-20 group gives 16.7 or 23.3. The 1.4 % shortfall at tt is a span error that the sensor's calibration removes.

When gain20 changes while running, the reference must change with it. The mode-change row toggles both together with 20 ns edges, at rest and at both ends of the gain-20 swing (input 0.475 V and 0.425 V), and the output settles to within 1 mV of its new level in at most 0.43 us, with the reference core still running afterwards. Start-up holds in either mode (the start-up row at gain 20).

## Typical curves

All curves are at tt, gain 10, trim code 16, from `make plots`, with every block extracted and the wiring between them added. Each picture names its run and was drawn by `doc/plots/plot.py`.

| | |
|---|---|
| ![input noise density](plots/noise.png) | ![loop gain and phase](plots/loop.png) |
| ![closed-loop response](plots/closed.png) | ![offset against trim code](plots/trim.png) |
| ![start-up](plots/startup.png) | ![supply rejection](plots/psrr.png) |

![step response into 5 pF](plots/step.png)

The start-up curve shows the output held near 0.40 V while the bias starts, then one overshoot to about 1.1 V before it settles at 0.90 V. The ADC must not sample before the start-up time in the table has passed.

## Layout

![preamp macro layout, 203.19 x 270.35 um](preamp_layout.png)

The macro is 203.19 x 270.35 um (54,932 um2), with its origin at the lower left corner. Its abstract is `build/lef/preamp.lef` (`make lef`, written by Magic from the GDS, CLASS BLOCK), with every pin's direction and use (vdd POWER, vss GROUND) and each routing layer blocked over the macro with the pins cut out, so the chip's router keeps clear of the input pair, the load nodes and the Miller plate. The blocks sit as follows: the trim DAC (68.15 x 138.0 um) at the lower left, the amplifier (96.9 x 157.55 um) beside it, the divider (22.14 x 123.29 um, turned and mirrored so that it runs up the amplifier's right side) at the amplifier's right and the bias (159.0 x 76.6 um) above the DAC and the amplifier. Metal 1 to 4 carry the wiring and metal 5 carries the supply straps, which run the macro's full width along its bottom (vss) and top (vdd) edges and drop to each block.

| Pin | Layer | Edge | Position (um from the lower left) | Shape (um) |
|---|---|---|---|---|
| vss | met5 | bottom | y 0 to 3.0, full width | strap |
| vdd | met5 | top | y 267.35 to 270.35, full width | strap |
| inp | met3 | bottom | x 118.45 | 1.0 wide |
| trim1 | met2 | bottom | x 29.90 | 0.7 wide |
| trim3 | met2 | bottom | x 35.05 | 0.7 wide |
| trim0 | met2 | bottom | x 40.20 | 0.7 wide |
| trim4 | met2 | bottom | x 45.35 | 0.7 wide |
| trim2 | met2 | bottom | x 50.50 | 0.7 wide |
| gain20 | met2 | bottom | x 55.65 | 0.7 wide |
| out | met4 | right | y 83.50 to 85.10 | 1.6 tall |
| ref | met3 | right | y 50.40 to 130.61 | 80.2 tall |

The ref pin is as wide as the strap plate over Rg's ends inside the divider, so the reference path within the macro stays at a fraction of an ohm. The chip's reference should meet it with a wide wire. gain20 runs from its pin along the bottom of the macro to the amplifier's Cc switch and on to the divider's tap switches; it crosses inp, ref and out, which is harmless for a static pin but means it should not be toggled while the ADC samples.

Every block is clean in Magic's full DRC rules and in the kit's KLayout manufacturing deck, and matches its netlist in netgen's LVS, alone and assembled (`signoff run` on `signoff/preamp_bias.toml`, `preamp_ota.toml`, `preamp_trimdac.toml`, `preamp_divider.toml` and `preamp_macro.toml`). The kit's general KLayout deck, run outside CI with its front-end rules turned on over the five cells as built from this revision, marks no poly contact short of its 0.1 um of npc (licon.15). It still marks licon.7 on the poly resistors' 0.19 x 2 um contact slots, licon.12 on wide finger islands, capm.10 round the Miller capacitor, and m1.3ab, m3.3ab and m4.5ab; those markers have not been judged against the kit's rules. Every tap reaches its supply by connectivity and every n-well holds a tap on vdd (`layout/taps.py`, run by the tests on every built GDS). Antenna rules were not run, and density rules were not run on the macro, so the chip's integration checks both. Matching in each block:

- The amplifier's input pair is a common-centroid array (rows ABBA over BAAB) with well taps down its centre, the mirror is interdigitated under its cascodes with a dummy gate each side of its centre tap, M6 sits in its own p-tap ring under the two Miller capacitor halves, and supply straps on met3 carry M7's and M6's currents. The Cc switch, its clamp and their inverter sit in a strip under M6's ring.
- The DAC's 24 diode units and 31 sink units are one array of identical 2.5/16 um devices with a full ring of dummies, each bit's centroid and the diode's at the array's centre, and bit 4 against bits 0 to 3 spread alike about it.
- The divider's fifteen units sit in one row (`dmgmgmgfffgmgmgmd`: Rf in the middle, Rm and Rg alternating outwards, a dummy at each end), so all three groups' centroids fall on the row's centre. Rg's ends join on one plate to the ref pin. The tap switches and their inverter sit outside the ring beside the taps, so only inn leaves the divider toward the amplifier.
- The bias's long-L mirrors share one axis with a dummy at every row end: MF sits at the centre of the out rows with MO about it (1.59 um apart across the rows, since three units cannot split evenly over two rows), MTD has one unit in each tail row, and MN1 sits at the centre of MN2's eight units. In the lvt PMOS array the diode MP2 takes the centre unit with one unit of MP4 and one of MP3 either side, and the second row is centred under the first. `python3 layout/preamp_bias.py` prints every group's centroid.

## Offset trim procedure

The trim runs on the tester at 27 C and 1.8 V with the bridge replaced by a 0.45 V source through 1 kohm and the reference at 0.40 V.

1. At each of the codes 0, 8, 15, 16, 23 and 31, set the input to 0.44, 0.45 and 0.46 V and read the output.
2. At each code, take the gain across 0.44 to 0.46 V and the offset referred to the rest point, Vos = (Vout(0.45 V) - 0.90 V)/G. A part resting exactly at 0.90 V therefore reads zero, whatever its gain.
3. Fit a straight line to offset against code by least squares. The fit is refused unless its slope lies between 127 and 285 uV a code (a swapped polarity or a broken DAC) and the step from code 15 to 16 is within a factor of 1.5 of the slope (the major carry).
4. Program the code nearest the zero of the line, held to 0 to 31, and measure the offset again at that code.

`python3 -m trim.procedure RECORDS` applies steps 3 and 4 to a file of `code offset_uv` lines and refuses garbled, repeated or missing codes. With an ideal DAC the residual is at most half a step, 98 uV at tt. Code 16 is the middle of the line, so the DAC nulls raw offsets at code 16 from -15 to +16 steps, -2.92 to +3.12 mV at tt. With the systematic -206 uV and a sigma of 533 uV that is 5.1 sigma below the mean and 6.2 sigma above it.

At gain 20 the same steps run with gain20 high and the chip's own gain-20 reference in place, and the part keeps a second code for that mode. The reference's error reaches the input as 0.95 of itself, so the gain-20 code absorbs it: with the reference 1 mV low or high, the raw offsets of 20 seeds at tt move to +1.06 and -0.84 mV on average, the codes found span 5 to 25, and the DAC's range leaves about 3.8 sigma either side.

The code found at gain 10 may be reused at gain 20 only when the gain-20 reference is known to within 0.3 mV of 0.4263 V. With an exact reference the gain-10 code leaves -123 to +151 uV at gain 20 over the 20 seeds (CI, read halfway between the trim runs at the two ends of the tolerance), and every 0.1 mV of reference error adds 95 uV, so 0.3 mV keeps the worst seed near 440 uV. Otherwise the part is trimmed at gain 20.

## Application notes

### Reference impedance

At gain 10 the gain is 1 + Rf/(Rm + Rg + Rref) with Rf = 1800 ohm and Rm + Rg = 200 ohm, so every ohm between tap10 and the 0.40 V source costs about 0.44 % of gain; at gain 20 it is 1 + (Rf + Rm)/(Rg + Rref) and every ohm costs 0.94 %. A run at tt (R) gave 9.956, 9.912, 9.868 and 9.739 at gain 10 and 19.851, 19.666, 19.485 and 18.963 at gain 20 with 0, 1, 2 and 5 ohm in the reference path. Inside the macro, Rg's ends join on one plate that runs to the ref pin at its full width. The divider's rc extraction puts tap10's path to the pin 0.126 ohm above Rf/9 and tap20's 0.035 ohm below (Rf + Rm)/19 (rows tap10_excess_ohm and tap20_excess_ohm of `signoff/preamp_divider.toml`), and the top level's strap adds 0.003 ohm by squares. That extraction is coarse at this scale: moving a resistor head's mcon rows by one 5 nm grid step moves Magic's terminal from the middle of the head's contact slots to the body's end, and changes the tap10 figure in steps of about 0.27 ohm (0.126, 0.394 or 0.662 ohm). The heads keep the rows at the placement that reads 0.126 ohm, which agrees with a hand estimate of the metal of 0 to +0.1 ohm (`doc/notes/layout-npc-enclosure.md`). The benches therefore carry 1.130 ohm in the reference path at gain 10 and the port's 1 ohm at gain 20, where a negative excess is not credited. The reference source must stay under 1 ohm up to the closed-loop bandwidth and sink the divider's current, (Vout - Vref)/2 kohm, which reaches 0.60 mA at the top of the swing with R low, and at gain 20 it must also source up to 16 uA at the bottom of the swing. The gain's tolerance is set mainly here, so a tester that reads gain should do so with the chip's own reference in place.

### Driving the ADC's sampling capacitor

The output is compensated for 5 pF and every loop figure above is taken with it, with the output at rest. A full-swing step settles to 1 mV in 448 ns at the slowest corner, and a 100 mV step from rest (0.90 V) in 164 ns (C, gain 10). The SAR's sampling switch and its charge kick were not simulated, and the step runs were made at gain 10 only; at gain 20 the closed-loop bandwidth is about 20 % lower, so settling times scale up by about as much. A kick that moves the output by less than 100 mV should recover like the small step, so an acquisition time of 200 ns leaves margin at every corner for a slowly moving signal near the rest level at gain 10 (250 ns at gain 20). Near the top of the swing a 100 mV step does not settle to 1 mV within 200 ns at gain 10 or 250 ns at gain 20, even at tt, so the acquisition time there must be longer. 550 ns covers a full-scale change between samples at either gain. A series resistor between out and the sampling capacitor is not needed for stability and would add to the settling time.

### Noise with the bridge

The table excludes the source. A 1 kohm bridge adds 4.1 nV/rtHz at 27 C, so at tt the total at 100 kHz is about 14.8 nV/rtHz. Below about 7 kHz the amplifier's flicker noise is larger than its thermal noise, and the mirror contributes more of it than the pair (model, tt).

### Supply

The supply current is set by the self-biased reference and follows 1/R of the kit's res_high_po (see the note under the table). Supply ripple reaches the input attenuated by the rejection in the table, 83 dB at 10 kHz and 42 dB at 1 MHz at tt (gain 10).
