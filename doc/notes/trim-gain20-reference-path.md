# Trim bench: a gain-20 reference path that ngspice never set

The trim bench writes one deck that sweeps every code at gain 10 and then, with gain20 high, at both ends of the gain-20 reference's tolerance. Its first version changed the reference resistor for gain 20 with `alter rref = {1 + strap_ohm_g20}` inside the control section. ngspice does not evaluate a parameter expression there: it printed "Error: no such vector strap_ohm_g20", kept tap10's 1.13 ohm and went on, and the bench only looked at ngspice's exit code, which was 0. The gain-20 offsets of that run (`signoff run signoff/preamp.toml`) read about 29 uV low, which is the rest current of 0.24 mA through the extra 0.13 ohm, seen at the input.

The bench now reads `strap_ohm_g20` from `benches/wiring.spice` in Python and writes the resistance as a number, and it refuses a run whose output holds an ngspice error line (`tests/test_trim.py`). Rerun over 20 seeds at tt (`signoff sim signoff/preamp.toml trim --corner tt --samples 20`), the trimmed gain-20 offset is at most 103 uV with the reference 1 mV low and 82 uV with it 1 mV high.
