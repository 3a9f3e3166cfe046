# Amplifier with wire resistance extracted

Made by `make ota-rc`, which runs the `ota_loop` bench of `signoff/preamp_ota.toml` on an extraction of `preamp_ota` with `parasitics = "rc"` (SIGNOFF PASS preamp_ota_rc, drc, lvs, pex and the gain row). The capacitance-only column comes from `signoff run signoff/preamp_ota.toml` on the same layout. Both are extracted layout, the amplifier alone with ideal 10 uA bias currents and the divider as its load. The figures were copied from the two runs' logs.

| Corner | Extraction | A0 dB | Crossover MHz | Phase margin deg | Input offset uV |
|---|---|---|---|---|---|
| tt | c | 69.49 | 4.569 | 72.23 | +46.0 |
| tt | rc | 69.41 | 4.556 | 72.01 | +55.5 |
| ss_cold | c | 70.96 | 5.021 | 73.28 | +19.7 |
| ss_cold | rc | 70.88 | 5.007 | 73.03 | +28.9 |
| ff_hot | c | 67.72 | 4.419 | 71.07 | +70.0 |
| ff_hot | rc | 67.64 | 4.408 | 70.85 | +79.9 |

The amplifier is the one with M6 at fourteen fingers and Cc in two switched halves, at gain 10 (gain20 tied low).

The wire resistance of the supply straps and source buses moves the systematic offset by about +9 uV at every corner and costs under 0.1 dB of gain and 0.3 degrees of margin. The straps carry M7's 0.70 mA on met3 at under 0.5 mA/um, and M6's return leaves on its own strap rather than the mirror's source bus, so the mirror's sources see no drop from the output stage. The locked rows are simulated with capacitance only, and this record bounds what that leaves out.
