* A behavioural transconductor in place of lesfa_amp, i = a1 v + a3 v^3 of
* the differential input v, with 50 ohm from each input to ground so that
* the inputs are matched. a1 = 10 mS and a3 = -21.1 mA/V^3.
.subckt lesfa_amp INP INN OUTP OUTN IBIAS VDD VSS
rinp INP VSS 50
rinn INN VSS 50
bout OUTP OUTN i = 0.01 * v(INP, INN) - 0.0211 * v(INP, INN) * v(INP, INN) * v(INP, INN)
rbias IBIAS VSS 10k
.ends lesfa_amp
