# Noise bench: the raw files picked up the deck's own vectors

With both gains in one deck, the noise bench loops over the gain and the trim code and writes each spectrum to `noise_code{code}{suffix}.raw` for the shares script. The first version wrote the file after computing the densities with `let`, which ngspice adds to the current plot, so the raw file also held `density_1k` and the like. The shares script refuses any vector it does not know, and the post step failed at tt.

The deck now writes the raw file right after selecting the spectrum's plot, before any `let`. The shares script is unchanged and still refuses an unknown vector.
