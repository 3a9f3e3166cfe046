# preamp_ota: the switched half of Cc

At gain 20 the `gain20` pin switches half of Cc out, so the loop crossover beta gm1/(2 pi Cc) stays near where it is at gain 10. Cc is two cap_mim_m3_1 halves of 22 x 11 um over M6, each with its met3 bottom plate on `out`. The upper half's top plate is on `load_out`. The lower half's top plate (`cc_half`) reaches `load_out` through an NMOS switch (XSC, four fingers of 5/0.5 um, gate on `gain10`). While the half is out, a clamp (XSH, 1/0.5 um, gate on `gain20`) holds `cc_half` at vss. A local inverter (XIP 2/0.5 um, XIN 1/0.5 um) makes `gain10`.

| Figure | Run | Value |
|---|---|---|
| Zero of the switch with its half, out at 0.40 / 0.90 / 1.40 V | diag bench, extracted, worst of 14 corners (fs_hot_rhigh) | 571 / 652 / 783 MHz |
| The same at tt | diag bench, extracted | 1353 / 1455 / 1609 MHz |
| `cc_half` with gain20 high | gain-20 loop bench, extracted, every corner | under 0.3 uV |
| Phase margin at gain 20 (beta 0.05) | gain-20 loop bench, extracted | 71.3 deg (ff_cold) to 75.8 deg |
| Loop crossover at gain 20 | gain-20 loop bench, extracted | 2.91 MHz (fs_hot_rhigh) to 4.92 MHz |

The zero is read where the voltage across the switch equals the voltage across its half, from an AC run of the amplifier in its gain-10 loop. The benches were scratch decks in `build/work/ota/`, run with `signoff sim` on a configuration that includes `signoff/preamp_ota.toml` and adds the other corners.

The switch, clamp and inverter sit in a band under M6's ring, with a p-tap column beside the switch and the inverter's PMOS in its own n-well with an n-tap column. `load_out` comes down to the switch on met4 beside the capacitor, and `cc_half` goes up to the lower plate on met4. vdd reaches the n-tap on a met2 lane over the ring's right bar. The `gain20` pin is on met2 at the cell's bottom edge (`gain20_pin` in `layout/preamp_ota.py`).

## What went wrong while drawing

- The first cut had the switch, clamp and inverter at L = 0.15 um. The finger row puts its gate contacts on a poly head as wide as the gate, and a 0.17 um licon does not fit on a 0.15 um gate. All four devices now use L = 0.5 um, as the trim DAC's switches and inverters do. The switch is 20/0.5 um, and its zero stays above 570 MHz, well above the 200 MHz it needs.
- The first drawing failed lvs with an untied substrate: the mirror's and M6's bodies, and the ring they share, came out on a net of their own. To make room for the vdd lane, M6's vss buses had been cut short of the ring's right bar, and their vias there were the ring's only path to the `vss` label on the met3 strap. A via stack from the ring's bottom bar to the vss strap now ties the ring. After that, drc, lvs and pex pass (`signoff run signoff/preamp_ota.toml -j 2 --out build/work/ota/full`).

At gain 20 the loop crossover is about 17 % below the gain-10 crossover rather than equal to it, because M6's Cgd and the wiring stay in parallel with the half that stays in. A split of about 22 x 8.3 um (fixed) and 22 x 13.7 um (switched) would even them out, at a cost of a few degrees of gain-20 phase margin.
