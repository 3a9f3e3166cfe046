# preamp_ota layout: DRC failures met while drawing

Three rule families failed on the first drafts of `layout/preamp_ota.py` (`signoff run signoff/preamp_ota.toml --only drc,lvs`).

## Latch-up distance

Magic's LU.2 and LU.3 want every diffusion within 15 um of a tap contact. Tap rings alone left the middle of the pair rows (37.5 um tall and 48 um wide), the lower part of the tail row and the middle of the mirror row out of reach. We added a tap column in the exact centre of the pair and mirror rows, so the centroid stays symmetric, a full-height n-tap column between the pair and M7, and an n-tap strip under the tail row. The centre source strip of each of those rows became two strips with the tap between them.

## Overlapping vias on a shared tap bar

The mirror's ring and M6's ring share one p-tap bar. Both vss buses put via arrays on it at different offsets, and the cuts overlapped (KLayout via.1a, via.1a_a and via.2). M6's buses now take their vias on M6's own outer bar only.

## lvtn sliver

The hole cut in lvtn over the centre tap columns was a little shorter than the lvtn shape and left strips 0.055 um wide above and below it (KLayout lvtn.1a). The hole now runs across the full height of the lvtn shape.

## Tap columns with no metal

The centre tap columns of the pair rows and the mirror row first carried licon and li but no mcon and no met1, so they connected to nothing. Magic's latch-up rule counts any contacted tap, and lvs merges a tap into its well, so drc and lvs both passed. Without the columns Magic reports 12 LU.3 and 6 LU.2 errors, so in silicon the floating columns would have left the middle of the pair up to 26 um from a wired tap. Every tap column now carries mcon and met1, the pair's columns join a met2 vdd bus to the ring and the well column, and the mirror's column takes vias to its vss bus. `layout/taps.py` reads each built GDS and fails on a tap whose contacts have no metal over them (`tests/test_taps.py`, with a floating-tap case).
