# preamp_ota: mirror and M6 at one length

The first cut put M3/M4 and M6 at the same current density and the same length, as first intended, so that both stages share one Vgs. Because M6 carries 23 times the mirror's current, its gate is 23 times the mirror's area, and that gate is C1 at `load_out`. At L = 4 um the mirror would be about 80 um2 but M6's gate would be near 10 pF, which puts the second pole near 11 MHz against a 5 MHz crossover. So the first cut ran all three at L = 1 um, and the testbench at tt measured:

| Figure | L = 1 um for all | Limit |
|---|---|---|
| input noise at 100 kHz | 21.0 nV/rtHz | 20 |
| input noise at 1 kHz | 206 nV/rtHz | 150 |
| open-loop gain | 55.4 dB | 60 |
| mirror Vth mismatch on the input (estimate) | 2.7 mV sigma | 0.6 total |

The 4.7 um2 mirror gave 9 nV/rtHz of flicker per device at 100 kHz, and its VA of 7.7 V limited the first stage to about 37 dB.

The fix keeps the rule's purpose, which is that `load_out` rests at the diode's voltage so the systematic offset stays small. M3/M4 now run at L = 4 um (gm/ID 10.5), and M6 at L = 1 um is sized to the same Vgs at its 0.45 mA instead of the same density. With that change the testbench gives 15.7 nV/rtHz, 56 nV/rtHz at 1 kHz and 62.6 dB at tt, and the input offset of the amplifier stays between -26 and +59 uV over the five corners. Because the two lengths do not share a density, the offset moves more with process than it would at one density. The trim bench's raw offset over temperature is the figure to watch.

## Later state

This note describes the mirror at 4 um and gm/ID 10.5. The mirror was later cascoded (crossing-gain note) and widened to 56/4 um a side at gm/ID about 12.5 for the drift fix (systematic-drift note), and M6 became ten 26/1 um fingers. The figures above belong to the 4 um mirror and are kept as its record.
