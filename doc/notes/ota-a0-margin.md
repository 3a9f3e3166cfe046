# preamp_ota: open-loop gain margin at the hot, low-supply corners

Gain 20 doubles the loop's share of the gain error, so we keep at least 62 dB of A0 at every corner of `signoff/preamp.toml` and every crossing in `doc/crossings.md`. Before this change the whole macro read 61.27 dB at fs_hot (fs, 85 C, 1.62 V), and the amplifier alone read 61.16 dB there.

## Where the gain goes

At fs_hot the fast PMOS pair sits low while the slow NMOS M6 needs more Vgs, so `load_out` rises toward the pair's source. M2 keeps 0.375 V of Vsd at rest (0.60 V at tt), and its gds rises from 1.7 uS at tt to 3.2 uS. The cascoded mirror contributes only about 0.13 uS, so M2 alone sets the first stage's gain, 40.9 dB against 42.3 dB at tt. The second stage gives about 20.3 dB into the 2 kohm divider.

We ruled out two levers before running anything:
- More tail current barely moves Vsg of a pair in moderate inversion, and it takes Vsd from M5, which keeps only 0.28 V at sf_cold (sf, -40 C, 1.62 V) with the input at 0.45 V.
- A longer pair lowers gds2, but at the same area it lowers gm1, and the noise at fs_hot_rhigh already stands at 17.6 nV/rtHz against the 18 nV/rtHz margin (the 200/6 um pair of the crossing-gain note read 19.3 at tt).

## Attempt 1: M6 from ten to fourteen fingers

M6 goes from 10 to 14 fingers of 26/1 um (260 to 364 um), at the same 0.45 mA that M7 sets. The wider M6 runs deeper in weak inversion, so `load_out` drops by about 24 mV and M2 gets the Vsd back. The same change adds gm6 into the divider. At fs_hot, M2's Vsd goes from 0.375 to 0.399 V and gds2 from 3.20 to 2.75 uS, so the first stage gains 1.2 dB. gm6 goes from 5.98 to 6.61 mS, so the second stage gains 0.7 dB. The extra gate area loads `load_out`, but its pole stays well above the crossover, and the phase margin moves by less than half a degree.

Figures come from the amplifier alone, `benches/ota_loop.sp` with ideal 10 uA bias currents and the divider as its load, run as `signoff sim build/work/ota/scratch.toml ota_loop --corner NAME` (a scratch configuration that includes `signoff/preamp_ota.toml` and adds the other corners). The "before" column is the netlist with the switched Cc halves and M6 at ten fingers (schematic). DC gain does not depend on capacitance, so the extracted layout reads the same A0 to 0.001 dB.

| Corner | A0 before (dB) | A0 after, schematic (dB) | A0 after, extracted (dB) | PM after, extracted (deg) | Input offset after (uV) |
|---|---|---|---|---|---|
| tt | 68.61 | 69.49 | 69.49 | 72.2 | 46 |
| ss_cold | 70.22 | 70.96 | 70.96 | 73.3 | 20 |
| ss_hot | 67.20 | 68.20 | 68.20 | 74.1 | 47 |
| ff_cold | 70.22 | 70.96 | 70.96 | 69.8 | 38 |
| ff_hot | 66.67 | 67.72 | 67.72 | 71.1 | 70 |
| ff_hot_lv | 65.30 | 66.55 | 66.55 | 71.1 | 83 |
| fs_hot | 61.16 | 63.19 | 63.19 | 72.8 | 86 |
| fs_hot_rhigh | 61.16 | 63.19 | 63.19 | 74.2 | 86 |
| ss_cold_hv | 70.48 | 71.21 | 71.21 | 73.2 | 18 |
| ss_hot_hv | 67.88 | 68.79 | 68.79 | 74.0 | 42 |
| sf_cold | 70.38 | 71.08 | 71.08 | 71.9 | 38 |
| sf_hot | 67.90 | 68.71 | 68.71 | 72.7 | 63 |
| fs_cold | 68.70 | 69.63 | 69.63 | 71.5 | 24 |
| tt_rc_high | 68.61 | 69.49 | 69.49 | 73.7 | 46 |
| tt_rc_low | 68.61 | 69.49 | 69.49 | 70.6 | 46 |
| ss_cold_rc_low | 70.22 | 70.96 | 70.96 | 70.1 | 20 |
| ff_hot_rc_high | 66.67 | 67.72 | 67.72 | 74.0 | 70 |

The bench's ideal currents and ideal divider do not follow R and C, so the crossings that differ only in R and C read the same A0 here. The whole macro's loop bench on the schematic (`signoff sim benches/crossings.toml loop --corner NAME --schematic`, every corner above) reads at least 63.28 dB, at fs_hot, then 63.88 dB at fs_hot_rhigh and 65.48 dB at ff_hot_lv, with 69.11 dB at tt and a phase margin of at least 68.6 degrees. The extracted macro still has to be run once every block is drawn again.

What it cost:
- Supply current: none. M7 sets M6's current, and the amplifier alone draws 0.803 mA at tt before and after.
- Noise: the whole macro on the schematic reads 17.66 nV/rtHz at 100 kHz at fs_hot_rhigh and 14.28 at tt (`signoff sim signoff/preamp.toml noise --corner NAME --schematic`). M6 sits behind the first stage's gain and adds nothing visible.
- Crossover: M6's wider Cgd adds to Cc, and the split halves with their switch add a little more, so the extracted crossover at tt falls from 4.85 MHz (`doc/records/preamp-ota-rc.md`) to 4.57 MHz. On the schematic the split costs 1 % and M6 4 %. The lowest is 3.48 MHz at fs_hot_rhigh.
- Systematic drift without mismatch: `make offset-temperature` on the whole extracted macro reads 0.93 and 1.19 uV/C over the two halves of the range, against 0.72 and 0.89 before, so the 1 uV/C design margin of the drawn core is now missed over 27 to 85 C. The trimmed drift over 20 seeds (CI, stretch row) reads at most 1.71 uV/C against 3. We kept the change, because the open-loop gain is what gain 20 needs.
- Systematic offset: `load_out` now rests about 11 mV below `load_diode` instead of 10 mV above, which moves the amplifier's offset from about -45 uV to +46 uV at tt. Its spread over the corners (18 to 86 uV) is no wider than before (-115 to -34 uV).

One attempt reached 62 dB everywhere, so we stopped there. The worst corner, fs_hot, keeps 1.2 dB of margin.
