* The transconductor of standin_cubic.spice with a3 = +21.1 mA/V^3, whose
* third-order products stand in phase with the ones that the fundamentals
* give them.
.subckt lesfa_amp INP INN OUTP OUTN IBIAS VDD VSS
rinp INP VSS 50
rinn INN VSS 50
bout OUTP OUTN i = 0.01 * v(INP, INN) + 0.0211 * v(INP, INN) * v(INP, INN) * v(INP, INN)
rbias IBIAS VSS 10k
.ends lesfa_amp
