# preamp_trimdac: noise above its budget share

## What failed

The first cut of the trim DAC puts 2.2 nV/rtHz on the amplifier's input at 100 kHz at mid code (16) and 3.1 nV/rtHz at codes 0 and 31, at tt. The noise budget gives the DAC about 1 to 2 nV/rtHz. The figures come from the block testbench's `.noise` run on the difference of the two load currents, divided by gm1 = 0.35 mS.

| Code | Current noise at 100 kHz (pA/rtHz) | At the input (nV/rtHz) |
|---|---|---|
| 0 | 1.07 | 3.06 |
| 16 | 0.77 | 2.19 |
| 31 | 1.07 | 3.06 |

## Cause

The units run in weak inversion at 33 nA, where the channel noise is set by the current and not by the area. The kit's model gives about 1.75 times the shot noise 2qI, so 31 units carrying 1.03 uA make 0.76 pA/rtHz of white noise, where 2qI alone would be 0.58 pA/rtHz (1.6 nV/rtHz at the input). Flicker adds almost nothing at 100 kHz. At codes 0 and 31 every unit sits on one side, so the noise of the 30-unit bias diode, which is common to all units, reaches the input in full instead of cancelling between the two load nodes.

## Fix

Not applied in this cut. The units' noise follows their gm, so the way down is a lower gm/ID, for example each unit built as four W 1, L 20 devices in series (moderate inversion, by estimate about half the noise power) at four times the device count and about 0.1 V more on the diode. With the amplifier near 12 nV/rtHz, the present 3.1 nV/rtHz adds about 0.4 nV/rtHz in quadrature, so the first cut keeps the simpler array until the whole-macro noise run shows whether the margin is needed.

## Later state

The whole-macro noise row was met with the simple array at every corner, so the series units were never built. The diode later went from 30 to 24 units (see the step note), which raises each unit's current to about 42 nA and the DAC's total to 1.29 uA. The noise bench's shares put the largest DAC unit under 0.5 nV/rtHz at the input at tt.
