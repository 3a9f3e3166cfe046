# Layout: poly contacts 0.095 um inside their npc

**Failure.** The kit's general KLayout deck, with its front-end rules turned on, marked licon.15 (npc must enclose a poly contact by 0.1 um) on every gate contact of every drawn block: 1150 in preamp_bias, 352 in preamp_ota, 3235 in preamp_trimdac, 10 in preamp_divider and 4747 in the assembled macro. Each contact sat 0.095 um above the lower edge of its npc strip and 0.105 um below the upper edge. Neither DRC that `signoff run` makes, Magic's full rules and the kit's KLayout manufacturing deck, marks it.

**Cause.** The primitives' `cuts` centred an array by rounding a value half a grid step below the centred position. Where the box leaves no room over, as a gate contact's 0.17 um box does, that rounding could put the cut one grid step (0.005 um) below its box, depending on how the floating-point value fell. The npc strip is drawn 0.1 um round the box, so the cut ended up 0.095 um from the strip's lower edge. The same rounding had already moved one mcon array in the divider (`divider-layout-drc.md`).

**Fix.** `cuts` now finds the first and last grid steps inside the box, in integers, and starts the array at the first step plus half the room left over, rounded down. Every cut lies on the grid inside the box it is given, and an odd step left over goes above and to the right. After the change the same deck marks no licon.15 in any of the five cells, and its counts of every other rule are the same as before.

**Second failure, from the fix.** With every array centred, the divider's row tap10_excess_ohm read 0.3945 ohm at all three corners against its 0.2 ohm limit (`signoff run signoff/preamp_divider.toml`), and divider_gain fell from 9.9497 to 9.938 at tt. Only the mcon rows in the resistor heads matter: with the old placement kept for those rows alone the figure was 0.126 ohm again. Each head's rows had moved by one grid step. The rc extraction then put the terminals of Rg's six heads on ref at the body's end, where before they sat at the middle of the head's contact slots. From each of those terminals to its node on the ref plate it read 2.70 to 2.73 ohm, where it read 0.29 to 0.63 ohm before; 1 um of the head's li alone gives about 2.2 ohm. Moving the lower and upper heads' rows by one or two grid steps each (`signoff sim signoff/preamp_divider.toml divider_ratio --corner tt`) gives tap10 excesses of 0.126, 0.394 or 0.662 ohm, with no pattern a layout rule could follow. In silicon the current enters the slots along their whole 2 um from the body's end, so the li between the body's end and the middle of the slots carries little of it. A hand estimate of the metal puts the excess between 0 and +0.1 ohm (`divider-tap-excess.md`), which agrees with the 0.126 reading.

**Fix.** `resistor_unit` draws the lower head's mcon rows one grid step off centre, toward the outer end, and centres the upper head's. These are the placements the rows had when the divider was signed off. The rows read 0.126 and -0.035 ohm again at tt, `benches/wiring.spice` is unchanged, and `preamp_bias` and `preamp_divider` pass `signoff run`. `tests/test_primitives.py` checks a one-cut box, odd and even room, an array's pitch, a sweep of boxes for every cut kind, a gate contact's 0.1 um inside its npc on every side, and the heads' mcon rows.
