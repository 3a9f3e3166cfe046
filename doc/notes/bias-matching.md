# Bias layout: mirrors out of common centroid

The first drawing of `preamp_bias` placed each mirror's units where they fitted. MF's three units had their centroid 28.2 um from MO's eleven, MT sat 5.8 um from its diode MTD, no long-L row had dummies at its ends, and MP3 and MP4 each sat 12.5 um to one side of the diode MP2. The z family row was centred 21.2 um off the pb family row. With a gradient of 1 mV per 100 um, the MF offset alone moves iout by about 0.6 %, and iout biases the second stage.

The block is now drawn around the mirrors. The four long-L rows (4/16 um units) share one vertical axis and each ends in a dummy of the unit's own size. The out rows hold MF as one unit at the centre of the first row and two units placed symmetrically in the second, with MO filling the rest. Three units cannot be split evenly between two rows, so MF stays a fifth of the row pitch (1.6 um) above MO. MTD has one unit in each tail row, either side of the axis, which puts MTD and MT on the same centroid. In row A the diode MP2 takes the centre unit, with one unit each of MP4 and MP3 on either side of it, and MP1 and MP5 split 3:2 and 2:3. Row B, the z family, is centred under row A.

`python3 layout/preamp_bias.py` prints each group's centroid and the offsets between the groups that must match:

| Groups | Along the rows (um) | Across (um) |
|---|---|---|
| MO from MF | 0.00 | -1.59 |
| MT from MTD | 0.00 | 0.00 |
| MN2 from MN1 | 0.00 | 0.00 |
| MP1, MP3, MP4, MP5 from MP2 | 0.00, -0.40, +0.10, -0.40 | 0.00 |
| MPV4 from MPV | -0.52 | 0.00 |
| MDV from MDP | 0.00 | 0.00 |

The remaining offsets in the PMOS rows come from the units' drain and source strips, which cannot be mirrored about an odd unit at the centre. The row orders were picked from a search over unit orders that kept the row width.

While redrawing, the block went from 153.8 x 105.0 um (16,144 um2) to 159.0 x 76.6 um (12,179 um2). The trunks now run on met3 over the rows, the resistors lie along x beside the core row, and the DAC copies and the start-up pull-up share the PMOS rows. `signoff run signoff/preamp_bias.toml` gives the same itail, iout and idac at tt, ss_cold and ff_hot as before the redraw, to the printed digits.
