# preamp_divider: tap10 wiring on the rc extraction

Each tap row takes the wiring from the tap to the ref pin less the wiring above the tap scaled by the ratio (Rf/9 at tap10, (Rf + Rm)/19 at tap20). Rf's three units sit in the middle of the row and feed tap10 at place 9, and tap10's band (met2 with met3 over it) carries the whole current out to the six Rm units at places 1 to 15. The amplifier sees the band wherever the gain-10 switch meets it.

With the band simply extended past place 15 to the switch, the rc extraction read -0.24 ohm at every corner (`signoff run signoff/preamp_divider.toml`), outside the 0.2 ohm limit. The extracted netlist showed where it came from. Magic places each resistor terminal either at the body's end (y = 9.22 um) or in the middle of the head (y = 10.3 um), unit by unit, so the heads that are drawn alike extract differently. Rf's second link alone read 3.27 ohm from one terminal to the other, and the wiring on the Rf side (out and both links) read about 4.6 ohm where the metal alone gives about 1 ohm.

The switch now reads the band through a met4 line that lands on it over place 15. By hand, that point's drop from Rf3 (2.0 rI, with r the band's resistance per place) is close to the mean drop to the six Rm heads (2.06 rI), so the band adds almost nothing to either side. The extraction reads +0.126 ohm at tt, ss_cold and ff_hot. It gives the same figure for a landing anywhere from place 11 to 15, because it joins the landing to one lumped node near Rf3's terminal. The figure is therefore the extraction's, not a measure of the landing point, and a hand estimate of the metal alone puts the true excess between 0 and +0.1 ohm. tap20 reads -0.035 ohm. Its band's current only runs between neighbouring Rm and Rg units.
