# preamp top level: failures met while assembling

## itail landed on the wrong strap

The first assembly failed lvs with itail merged into vdd ("port vdd ... has 1 pfet_01v8 gate", itail and the pair's tail unmatched). The bias's itail wire dropped to met1 one micron below the tail row's gate strap, which is where the script had looked for it, and that spot lies on the met1 of another net. The amplifier's label for itail sits on the gate strap of the tail row, a horizontal bar, and the drop had been placed by that bar's edge. It now lands on the tail diode's drain strip, which the top level reads from the amplifier's own script (`strip_x(tail, "itail")`), near the top of the row where no other metal is near. lvs of `signoff/preamp_macro.toml` then matched.

## LEF pins that covered whole nets

Magic's `port makeall` followed by a plain `lef write` gave every pin all the geometry of its net, down to li1 inside the amplifier (inp as four layers of shapes, out as five). signoff's lef item accepted it, but a router would see pins deep inside the blocks. `lef write -pinonly` keeps only the port shapes at the macro's edge as pins and writes the rest as obstruction.

## idac leaving at the far edge

The bias first brought idac out at its top edge, away from the DAC, which would have taken a wire of about 350 um round the bias. The bias's idac trunk now runs to its bottom edge beside itail and iout, and the top level takes it down the DAC's left side.

## inn across the out trunk

The first assembly put the divider's fb level with the middle of the inn trunk, so the inn wire on met4 crossed the out trunk on its way over the amplifier. The crossing was small (about 1 um2, a few hundredths of a femtofarad in parallel with Rf), but the divider now sits higher, with fb 3.5 um above the top of the out trunk, and inn runs over the amplifier clear of out before it drops on met3 to the inn trunk. The load wires still cross each other's trunks (load_out passes over the load_diode trunk), which couples the mirror's two nodes and nothing else.
