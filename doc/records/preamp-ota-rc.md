# Amplifier with wire resistance extracted

Made by `make ota-rc`, which runs the `ota_loop` bench of `signoff/preamp_ota.toml` on an extraction of `preamp_ota` with `parasitics = "rc"` (SIGNOFF PASS preamp_ota_rc, drc, lvs, pex and the gain row). The capacitance-only column comes from `signoff run signoff/preamp_ota.toml` on the same layout. Both are extracted layout, the amplifier alone with ideal 10 uA bias currents and the divider as its load. The figures were copied from the two runs' logs.

| Corner | Extraction | A0 dB | Crossover MHz | Phase margin deg | Input offset uV |
|---|---|---|---|---|---|
| tt | c | 68.60 | 4.853 | 71.67 | -43.8 |
| tt | rc | 68.52 | 4.840 | 71.42 | -34.8 |
| ss_cold | c | 70.22 | 5.329 | 72.69 | -52.1 |
| ss_cold | rc | 70.13 | 5.313 | 72.42 | -43.4 |
| ff_hot | c | 66.67 | 4.718 | 70.42 | -44.3 |
| ff_hot | rc | 66.59 | 4.706 | 70.18 | -35.1 |

The wire resistance of the supply straps and source buses moves the systematic offset by about +9 uV at every corner and costs under 0.1 dB of gain and 0.3 degrees of margin. The straps carry M7's 0.70 mA on met3 at under 0.5 mA/um, and M6's return leaves on its own strap rather than the mirror's source bus, so the mirror's sources see no drop from the output stage. The locked rows are simulated with capacitance only, and this record bounds what that leaves out.
