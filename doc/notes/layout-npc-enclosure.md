# Layout: poly contacts 0.095 um inside their npc

**Failure.** The kit's general KLayout deck, with its front-end rules turned on, marked licon.15 (npc must enclose a poly contact by 0.1 um) on every gate contact of every drawn block: 1150 in preamp_bias, 352 in preamp_ota, 3235 in preamp_trimdac, 10 in preamp_divider and 4747 in the assembled macro. Each contact sat 0.095 um above the lower edge of its npc strip and 0.105 um below the upper edge. Neither DRC that `signoff run` makes, Magic's full rules and the kit's KLayout manufacturing deck, marks it.

**Cause.** The primitives' `cuts` centred an array by rounding a value half a grid step below the centred position. Where the box leaves no room over, as a gate contact's 0.17 um box does, that rounding could put the cut one grid step (0.005 um) below its box, depending on how the floating-point value fell. The npc strip is drawn 0.1 um round the box, so the cut ended up 0.095 um from the strip's lower edge. The same rounding had already moved one mcon array in the divider (`divider-layout-drc.md`).

**Fix.** `cuts` now finds the first and last grid steps inside the box, in integers, and starts the array at the first step plus half the room left over, rounded down. Every cut lies on the grid inside the box it is given, and an odd step left over goes above and to the right. `tests/test_primitives.py` checks a one-cut box, odd and even room, an array's pitch, a sweep of boxes for every cut kind, and a gate contact's 0.1 um inside its npc on every side. After the change the same deck marks no licon.15 in any of the five cells. Its counts of every other rule are the same as before the change, and the extracted wiring between the blocks (`benches/wiring.spice`) is unchanged.
