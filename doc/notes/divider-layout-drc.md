# preamp_divider layout: DRC failures met while drawing

Two rule families failed on the first draft of `layout/preamp_divider.py` (`signoff run signoff/preamp_divider.toml --only drc,lvs`).

## Gate contacts on 0.15 um gates

The finger row's heads put the gate contact inside the gate's own length. A 0.15 um gate cannot hold a 0.17 um licon, so the switches' and the inverter's heads failed licon.1, li.1, li.5 and ct.4. The script now draws its own heads for these gates: a 0.5 um poly pad beyond the diffusion for each gate, a contact centred in it, and one li and met1 strap across the pads. Neighbouring pads sit 0.25 um apart at the 0.75 um gate pitch.

## Contact grid at one place of the row

With fifteen units, the unit at place 12 failed m1.5 (mcon enclosure by met1 on two adjacent edges). Its mcon array sat 0.005 um off centre, because the primitives centre each array by rounding a half-grid value, and the rounding went the other way at that x. Every unit is now one referenced cell, drawn once at the origin and flattened at the end, so all fifteen units and both dummies have exactly the same heads. The primitives have since stopped rounding a half-grid value: each array now starts on the grid inside its box (`layout-npc-enclosure.md`).
