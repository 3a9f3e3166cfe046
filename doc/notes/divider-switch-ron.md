# preamp_divider: tap switch on-resistance

The tap switches must stay under 100 ohm at ss_cold (1.62 V, -40 C) with the tap at 0.50 V. The first size, four fingers of 5/0.15 um (20 um), read 100.1 ohm there on the schematic (`signoff sim signoff/preamp_divider.toml divider_switch --corner ss_cold --schematic`), because Vgs is only 1.12 V and the source sits 0.5 V above the body.

Four fingers of 6 um read 81 ohm on the schematic, but the rc extraction added 7 to 17 ohm. Part of that was the bench, not the switch. The extraction names `tap10` and `tap20` at arbitrary points of their bands, so the test current's drop along the band was read as switch resistance. Each tap is now labelled where its switch meets it, and the bench reads the switch alone. Even so, the extracted contacts and diffusion strips add about 15 ohm at ss_cold (97 ohm for 24 um), which left no margin.

The switches are now four fingers of 7.5 um (30 um). The full configuration run (`signoff run signoff/preamp_divider.toml`) reads 54.5, 77.5 and 50.0 ohm for the gain-10 switch at tt, ss_cold and ff_hot on the extraction (64 ohm at ss_cold on the schematic). The fingers stay 0.15 um long, so the extra width costs only junction capacitance on inn and the taps.
