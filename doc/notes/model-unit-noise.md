# model bench: per-device noise generators in ngspice

The model takes each unit's thermal factor and flicker terms from the generator vectors of that unit's own .noise run (`onoise.m.xunit....id`, `....1overf`). On the first runs these vectors were missing from the written file, and the bench stopped with "no noise generators".

ngspice only keeps the per-generator vectors when the `noise` line carries its last argument, points per summary, so the sweep is written `noise v(sense) vsense dec 10 10 10meg 1`. They land in the first noise plot (the spectra), while `noise` leaves the integrated plot current, so the deck calls `setplot previous` before `write`. The bench refuses a run without them, and `tests/test_model.py` checks the reading on a unit whose gm, thermal factor and flicker terms are known.

A second trap was in the DAC's noise deck. The load nodes are held at their rest voltages by sources, and the output-side source (`vhold_out`) needed an `ac 1` of its own before .noise would accept it as the input source. Without it ngspice stopped with an error and the run was void.
