# preamp_ota: open-loop gain with little margin

The loop bench reads 60.3 dB at ff_hot against the 60 dB row (`signoff run`, schematic), and the amplifier's own bench read 59.9 dB at the ff, 85 C, 1.62 V crossing with ideal bias currents and an ideal divider. The first stage gives about 42 dB, limited by the output conductance of M2 and M4 at L = 4 um, and the second stage only about 20 dB into the 2 kohm divider. Hot, fast silicon lowers both.

The crossings later showed worse misses at fs, 85 C, 1.62 V. The fix (a cascoded mirror, a 70 uA tail and a wider M6) is written up in the crossing-gain note. After that fix the schematic read 65.9 dB at ff_hot and 64.3 dB at the ff, 85 C, 1.62 V crossing. The datasheet gives the figures of the drawn macro.
