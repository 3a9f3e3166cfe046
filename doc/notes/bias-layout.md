# Bias layout: short and spacing errors met while drawing

The first drafts of the bias layout failed lvs and drc once each.

## Dummy straps touching the mirror's gate straps

The row-end dummies of the PMOS array first shared a source strip with the first mirror pair. A dummy's gate strap on vdd runs over its source strips, so it ended exactly where the next gate's strap began, and the two met1 pieces touched. lvs then found pb and z on vdd and every lvt device merged into five. Each dummy is now an island of its own, 0.4 um from the row, and lvs matches.

## Implant spacing

MSD and MS were first drawn as two separate finger rows 0.4 um apart, and their nsdm shapes sat 0.15 um apart (KLayout nsdm.1, 0.38 um). They are now two islands of one row, which draws one nsdm over both. The last resistor unit's psdm sat 0.365 um from the p-tap ring's psdm (psdm.1), and the ring now clears the column by 1.0 um.

## A bus that reaches its trunk from the right

In the redrawn block the trunks run over the rows, so some nets lie to the right of their trunk. The pull-up sits right of the su trunk, and its su bus was extended only to the trunk's right edge, as every bus had been when all trunks stood to the right of the rows. The bus met the trunk at its edge but not under it, so no via was placed. lvs found su in two pieces, and the block's own itail row read -1e-4 uA at tt because the start-up could not pull su up. Each bus now covers its trunk's full width from whichever side it comes, and lvs matches.
