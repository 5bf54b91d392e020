* The cubic transconductor of standin_cubic.spice, whose a3 grows with the
* ratio of 20 ps to the deck's step, so that halving the step raises both
* products by 0.033497 of themselves at 27 C (29.5 dB under the product) and
* by 0.022387 at -40 C (33 dB under). The settling time leaves them as they
* are. The outputs are tied to VDD through 1 kohm each, as RCM ties those of
* the stage.
.subckt lesfa_amp INP INN OUTP OUTN IBIAS VDD VSS
rinp INP VSS 50
rinn INN VSS 50
bout OUTP OUTN i = 0.01 * v(INP, INN) - 0.0211 * (1 + (temper > 0 ? 0.033497 : 0.022387) * (2e-11 / step - 1)) * v(INP, INN) * v(INP, INN) * v(INP, INN)
rcmp OUTP VDD 1k
rcmn OUTN VDD 1k
rbias IBIAS VSS 10k
.ends lesfa_amp
