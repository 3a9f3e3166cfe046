# zinc-bridge: low-noise bridge preamplifier for SKY130

## Description

zinc-bridge is an analog hard macro that amplifies the output of a resistive pressure bridge by a fixed non-inverting gain of 10 and drives the 5 pF sampling capacitor of a SAR ADC. It is a two-stage Miller amplifier on the kit's 1.8 V devices, with a PMOS input pair, an NMOS common-source second stage and a MIM Miller capacitor. The amplifier is compensated for its own feedback factor of 0.1 rather than for unity gain, so its bandwidth and noise current are not spent on a stability case the chip never has. A 5-bit current DAC on the first-stage load trims the input offset from five static pins, and an on-chip polysilicon divider sets the gain.

The bridge arrives at a 0.45 V common mode. The divider returns to a 0.40 V reference, so the output rests at 0.90 V and swings from 0.40 to 1.40 V over an input range of 0.40 to 0.50 V.

### Features

- Input noise 14.3 nV/rtHz at 100 kHz and 41 nV/rtHz at 1 kHz (typical), at most 17.7 nV/rtHz at 100 kHz over every corner and crossing run
- Gain of 10 set by a matched res_high_po divider, 9.85 to 9.93 over the full output swing
- Phase margin of 68.6 degrees or more with 5 pF, closed-loop bandwidth of 5.2 MHz or more
- Offset trimmed to within 99 uV from a 597 uV (one sigma) spread, 195 uV a code, by a 5-bit DAC set by pins
- Trimmed offset drift of at most 1.3 uV/C over 20 mismatch seeds
- 0.80 mA from 1.8 V (typical), self-biased reference with start-up, settled 3.1 us after the supply ramp at worst
- Supply 1.62 to 1.98 V, -40 to 85 C
- Hard macro of 201.89 x 291.25 um with a LEF abstract, every block drawn and extracted

## How the figures were made

Every figure below names its source. Unless it says "model", it comes from ngspice on the whole macro with every block simulated from its Magic extraction (capacitance only) and the wiring between the blocks added as the top level's extraction gives it (`benches/wiring.spice`). This is written "extracted" in the tables. The bench feeds the input through 1 kohm with 20 ns edges and the reference through 1 ohm, and loads the output with 5 pF. Noise excludes the source resistor.

| Key | Run | Conditions |
|---|---|---|
| CI | `signoff run signoff/preamp.toml` | tt, ss_cold, ss_hot, ff_cold, ff_hot, ff_hot_lv, fs_hot, fs_hot_rhigh; mismatch rows over 20 seeds at tt |
| X | `make crossings`, recorded in `doc/crossings.md` | nine more crossings: ss_cold_hv, ss_hot_hv, sf_cold, sf_hot, fs_cold, tt_rc_high, tt_rc_low, ss_cold_rc_low, ff_hot_rc_high |
| C | `make curves-corners`, recorded in `doc/records/settling-psrr.md` | the eight corners of CI, no mismatch |
| P | `make plots` (curves at tt, below) | tt, no mismatch |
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
| inp | input | 0.40 to 0.50 V | non-inverting input, from the bridge through about 1 kohm |
| ref | input | 0.40 V | foot of the feedback divider; sinks 0 to 0.61 mA |
| out | output | 0.40 to 1.40 V | amplifier output, drives the ADC's sampling capacitor |
| trim0 to trim4 | input | 0 or vdd | offset trim code, trim4 the MSB; a higher code raises the output |

## Absolute maximum ratings

The macro has no protection of its own and has not been simulated outside its operating conditions. Its ratings are those of the kit's 1.8 V MOS devices, MIM capacitor and res_high_po resistors, which the chip's integrator takes from the kit's documentation. The highest supply simulated is 1.98 V.

## Recommended operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply voltage vdd | 1.62 | 1.80 | 1.98 | V |
| Temperature | -40 | 27 | 85 | C |
| Input common mode at inp | 0.40 | 0.45 | 0.50 | V |
| Source resistance at inp | | 1 | | kohm |
| Reference voltage at ref | | 0.40 | | V |
| Reference source resistance, up to the closed-loop bandwidth | | | 1 | ohm |
| Load capacitance at out | | 5 | | pF |
| Trim pin levels | 0 | | vdd | V |

## Electrical characteristics

vdd 1.62 to 1.98 V, -40 to 85 C, trim code 16 unless stated, 5 pF load, input through 1 kohm, reference through 1 ohm.

| Parameter | Conditions | Min | Typ | Max | Unit | Source |
|---|---|---|---|---|---|---|
| Input noise density | 100 kHz, worst of codes 0, 16, 31 | 11.37 | 14.26 | 17.64 | nV/rtHz | CI, X, extracted |
| Input noise density | 1 kHz, worst of codes 0, 16, 31 | 32.6 | 40.9 | 48.5 | nV/rtHz | CI, X, extracted |
| Input noise, integrated | 10 Hz to 1 MHz, code 16 | 11.40 | 14.31 | 17.67 | uV rms | M, model |
| Open-loop DC gain | divider as load | 61.3 | 68.2 | 70.4 | dB | CI, X, extracted |
| Loop phase margin | gain 10, 5 pF | 68.6 | 71.4 | 73.9 | deg | CI, X, extracted |
| Loop crossover | gain 10, 5 pF | 3.58 | 4.70 | 6.18 | MHz | CI, X, extracted |
| Closed-loop bandwidth | -3 dB, 5 pF, from 1 kohm | 5.19 | 6.97 | 9.44 | MHz | CI, X, extracted |
| Closed-loop gain | end points of the full swing, 0.40 to 1.40 V out | 9.852 | 9.913 | 9.927 | V/V | CI, X, extracted |
| Gain error | against 10 | -1.48 | -0.87 | -0.73 | % | CI, X, extracted |
| Gain error of the amplifier | against the divider's own ratio, end points | 0.35 | 0.41 | 0.97 | % | M, model |
| Gain nonlinearity | largest departure from the end-point line, input-referred | -56 | -38 | +60 | uV | M, model |
| Gain drift | tt, -40 to 85 C, end points | | -8.8 | | ppm/C | G, extracted |
| Output at rest | inp at 0.45 V | | 0.899 | | V | CI, extracted |
| Zero-signal error at the rest point | (Vout(0.45 V) - 0.90 V)/G, code 16, no mismatch | -218 | -84 | +14 | uV | CI, extracted |
| Input offset, two-point fit | (Vout(0.40 V) - 0.40 V)/G, G from the 0.40 and 0.50 V points, code 16, no mismatch | +301 | +322 | +788 | uV | CI, extracted |
| Offset before trim, spread | code 16, one sigma, 20 seeds at tt | | 597 | | uV | CI, extracted |
| Offset after trim | zero-signal error at the rest point, magnitude, 20 seeds at tt | | | 99 | uV | CI, extracted |
| Offset after trim | magnitude, 1000 seeds at each corner, ideal DAC | | 97 | 110 | uV | M, model |
| Trim step | one code | 186 | 195 | 220 | uV | M, model |
| Trim range | code 0 to code 31, no mismatch | | -3.21 to +2.84 | | mV | P, extracted |
| Offset drift after trim | -40 to 85 C, 20 seeds at tt | | | 1.26 | uV/C | CI, extracted |
| Offset drift, no mismatch | -40 to 27 C and 27 to 85 C, magnitude | | 0.72, 0.89 | | uV/C | T, extracted |
| Supply current | at rest, divider included | 0.671 | 0.799 | 0.976 | mA | CI, X, extracted |
| Supply rejection | 100 Hz, referred to the input | 89.8 | 96.2 | 101.4 | dB | C, extracted |
| Supply rejection | 10 kHz | 80.5 | 81.2 | 81.8 | dB | C, extracted |
| Supply rejection | 1 MHz | 39.9 | 40.7 | 41.2 | dB | C, extracted |
| Settling, small step | input +10 mV, out within 1 mV | 100 | 100 | 154 | ns | C, extracted |
| Settling, full swing up | out 0.40 to 1.40 V, within 1 mV | 256 | 328 | 426 | ns | C, extracted |
| Settling, full swing down | out 1.40 to 0.40 V, within 1 mV | 202 | 260 | 318 | ns | C, extracted |
| Output slope, full swing | 20 % to 80 %, rising and falling | 11.9 | 15.3, 18.4 | 23.8 | V/us | C, extracted |
| Start-up | end of the supply ramp to out within 20 mV of 0.90 V, slower of a 1 us and a 1000 us ramp | 1.47 | 2.06 | 3.14 | us | CI, X, extracted |

Notes on the table:

- The two offset rows measure different things. The zero-signal error is the output's distance from 0.90 V with the input at its rest level, referred to the input; it is what the production trim nulls, and it is the figure of the offset rows in CI. The two-point input offset is the input error at the reference level, from the line through the outputs at 0.40 and 0.50 V. At tt they are 0.41 mV apart, nearly all of it the gain error seen from the rest point, 0.05 V x (10 - G)/G = 0.44 mV. At the fs corners the amplifier's lower gain near the bottom of the swing widens the gap.
- The noise rows of CI and X take the worst of codes 0, 16 and 31. At code 16 alone the tt figures are 13.92 and 40.45 nV/rtHz (M, whole macro), which the model's 13.99 and 40.69 nV/rtHz match within 0.5 % and 0.6 %.
- The supply current follows 1/R of the kit's res_high_po, because the bias sets its currents across a resistor and the divider draws (Vout - 0.40 V)/2 kohm. Budget 1.0 mA for the macro: tt transistors with R low draw 0.951 mA, ss at -40 C and 1.62 V with R low draw 0.976 mA, and ff at 85 C and 1.98 V with R high draw 0.671 mA (X).
- Of the -0.87 % gain error at tt, about -0.45 % is the divider with the 1 ohm reference path, and -0.41 % is the amplifier's finite loop gain (M).
- The gain drift comes from the amplifier's loop gain, which falls as it warms (9.9179 at -40 C, 9.9130 at 27 C and 9.9070 at 85 C); the divider's ratio does not move, since its units match.
- The trim step row gives the range over the eight corners. The production trim runs at tt.

## Typical curves

All curves are at tt, trim code 16, from `make plots`, with every block extracted and the wiring between them added. Each picture names its run and was drawn by `doc/plots/plot.py`.

| | |
|---|---|
| ![input noise density](plots/noise.png) | ![loop gain and phase](plots/loop.png) |
| ![closed-loop response](plots/closed.png) | ![offset against trim code](plots/trim.png) |
| ![start-up](plots/startup.png) | ![supply rejection](plots/psrr.png) |

![step response into 5 pF](plots/step.png)

The start-up curve shows the output held near 0.40 V while the bias starts, then one overshoot to about 1.0 V before it settles at 0.90 V. The ADC must not sample before the start-up time in the table has passed.

## Layout

![preamp macro layout, 201.89 x 291.25 um](preamp_layout.png)

The macro is 201.89 x 291.25 um (58,800 um2), with its origin at the lower left corner. Its abstract is `build/lef/preamp.lef` (`make lef`, written by Magic from the GDS, CLASS BLOCK, pins on their port shapes and every other shape as obstruction). The blocks sit as follows: the trim DAC (68.15 x 138.0 um) at the lower left, the amplifier (96.8 x 150.05 um) beside it, the divider (20.94 x 52.2 um, turned a quarter turn) at the amplifier's right and the bias (153.75 x 105.0 um) above the DAC and the amplifier. Metal 1 to 4 carry the wiring and metal 5 carries the supply straps, which run the macro's full width along its bottom (vss) and top (vdd) edges and drop to each block.

| Pin | Layer | Edge | Position (um from the lower left) | Shape (um) |
|---|---|---|---|---|
| vss | met5 | bottom | y 0 to 3.0, full width | strap |
| vdd | met5 | top | y 288.25 to 291.25, full width | strap |
| inp | met3 | bottom | x 118.45 | 1.0 wide |
| trim1 | met2 | bottom | x 29.90 | 0.7 wide |
| trim3 | met2 | bottom | x 35.05 | 0.7 wide |
| trim0 | met2 | bottom | x 40.20 | 0.7 wide |
| trim4 | met2 | bottom | x 45.35 | 0.7 wide |
| trim2 | met2 | bottom | x 50.50 | 0.7 wide |
| out | met4 | right | y 125.79 to 127.39 | 1.6 tall |
| ref | met3 | right | y 129.96 to 160.49 | 30.5 tall |

The ref pin is as wide as the strap plate over Rg's ends inside the divider, so the reference path within the macro stays at a few milliohms. The chip's reference should meet it with a wire of the same width.

Every block is clean in Magic's and KLayout's DRC and matches its netlist in netgen's LVS, alone and assembled (`signoff run` on `signoff/preamp_bias.toml`, `preamp_ota.toml`, `preamp_trimdac.toml`, `preamp_divider.toml` and `preamp_macro.toml`). Antenna rules were not run, and density rules were not run on the macro, so the chip's integration checks both. Matching in each block:

- The amplifier's input pair is a common-centroid array (rows ABBA over BAAB) with well taps down its centre, the mirror is interdigitated under its cascodes with a dummy gate each side of its centre tap, M6 sits in its own p-tap ring under the Miller capacitor, and supply straps on met3 carry M7's and M6's currents.
- The DAC's 24 diode units and 31 sink units are one array of identical 2.5/16 um devices with a full ring of dummies, each bit's centroid and the diode's at the array's centre, and bit 4 against bits 0 to 3 spread alike about it.
- The divider's six units sit in one row with a dummy at each end, Rf's three series units interleaved with Rg's three parallel units (centroids a third of a pitch apart), and Rg's ends on one plate to the ref pin.
- The bias's MN1 sits at the centre of MN2's eight units, the lvt PMOS mirror units form one array in one n-well, and every ratio is a count of equal units.

## Offset trim procedure

The trim runs on the tester at 27 C and 1.8 V with the bridge replaced by a 0.45 V source through 1 kohm and the reference at 0.40 V.

1. At each of the codes 0, 8, 15, 16, 23 and 31, set the input to 0.44, 0.45 and 0.46 V and read the output.
2. At each code, take the gain across 0.44 to 0.46 V and the offset referred to the rest point, Vos = (Vout(0.45 V) - 0.90 V)/G. A part resting exactly at 0.90 V therefore reads zero, whatever its gain.
3. Fit a straight line to offset against code by least squares. The fit is refused unless its slope lies between 127 and 285 uV a code (a swapped polarity or a broken DAC) and the step from code 15 to 16 is within a factor of 1.5 of the slope (the major carry).
4. Program the code nearest the zero of the line, held to 0 to 31, and measure the offset again at that code.

`python3 -m trim.procedure RECORDS` applies steps 3 and 4 to a file of `code offset_uv` lines and refuses garbled, repeated or missing codes. With an ideal DAC the residual is at most half a step, 98 uV at tt. Code 16 is the middle of the line, so the DAC corrects raw offsets from -15 to +16 steps, about -2.9 to +3.1 mV at tt. With the systematic -84 uV and a sigma of 597 uV that is 4.8 sigma below the mean and 5.4 sigma above it.

## Application notes

### Reference impedance

The gain is 1 + Rf/(Rg + Rref) with Rf = 1800 ohm and Rg = 200 ohm, so every ohm between Rg and the 0.40 V source costs about 0.44 % of gain. A run at tt (R) gave 9.957, 9.913, 9.869 and 9.740 with 0, 1, 2 and 5 ohm in the reference path. Inside the macro, Rg's ends join on one plate that runs to the ref pin at its full width: the divider's rc extraction puts Rg's path 0.022 ohm below Rf/9 (row divider_strap of `signoff/preamp_divider.toml`), and the top level's strap adds 0.009 ohm by squares, so the benches carry no more than the port's 1 ohm. The reference source must stay under 1 ohm up to the closed-loop bandwidth and sink the divider's current, (Vout - 0.40 V)/(Rf + Rg), which reaches 0.61 mA at the top of the swing with R low. The gain's tolerance is set mainly here, so a tester that reads gain should do so with the chip's own reference in place.

### Driving the ADC's sampling capacitor

The output is compensated for 5 pF and every loop figure above is taken with it. A full-swing step settles to 1 mV in 426 ns at the slowest corner, and a 100 mV step in 154 ns (C). The SAR's sampling switch and its charge kick were not simulated. A kick that moves the output by less than 100 mV should recover like the small step, so an acquisition time of 200 ns leaves margin at every corner for a signal that moves slowly, and 450 ns covers a full-scale change between samples. A series resistor between out and the sampling capacitor is not needed for stability and would add to the settling time.

### Noise with the bridge

The table excludes the source. A 1 kohm bridge adds 4.1 nV/rtHz at 27 C, so at tt the total at 100 kHz is about 14.8 nV/rtHz. Below about 7 kHz the amplifier's flicker noise is larger than its thermal noise, and the mirror contributes more of it than the pair (model, tt).

### Supply

The supply current is set by the self-biased reference and follows 1/R of the kit's res_high_po (see the note under the table). Supply ripple reaches the input attenuated by the rejection in the table, 81 dB at 10 kHz and 41 dB at 1 MHz at tt.
