* The cubic of standin_cubic_lowpass.spice as lesfa_amp, and as lesfa_amp_cs
* with a3 doubled, so that each of its products is raised by the same known
* amount and the lower product stays the worse on both sides.
.subckt lesfa_amp INP INN OUTP OUTN IBIAS VDD VSS
rinp INP VSS 50
rinn INN VSS 50
bout OUTP OUTN i = 0.01 * v(INP, INN) - 0.0211 * v(INP, INN) * v(INP, INN) * v(INP, INN)
cpole OUTP OUTN 1.6p
rcmp OUTP VDD 1k
rcmn OUTN VDD 1k
rbias IBIAS VSS 10k
.ends lesfa_amp
.subckt lesfa_amp_cs INP INN OUTP OUTN IBIAS VDD VSS
rinp INP VSS 50
rinn INN VSS 50
bout OUTP OUTN i = 0.01 * v(INP, INN) - 0.0422 * v(INP, INN) * v(INP, INN) * v(INP, INN)
cpole OUTP OUTN 1.6p
rcmp OUTP VDD 1k
rcmn OUTN VDD 1k
rbias IBIAS VSS 10k
.ends lesfa_amp_cs
