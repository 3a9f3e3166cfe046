# model bench: the macro's rest offset moved with the solver's tolerance

At fs_hot the whole macro's rest offset at code 16 read -86.41 uV in one run and -80.75 uV in another, with the same models and block netlists. The only change was the wire capacitors in the top level, which carry no DC current. The DC sweep had converged in both runs, but within ngspice's default reltol of 1e-3, which allows close to 1 mV at the output. A different matrix order then stopped Newton at a different point inside that band.

With reltol 1e-5 both versions give -80.75 uV, as does the operating point of the same circuit wired by hand, and the gain's end points do not move. Every deck of the model bench now sets reltol 1e-5, because the offsets it compares differ by microvolts. The bench takes about the same 13 s at tt.
