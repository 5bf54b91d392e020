* The cubic transconductor of standin_cubic.spice, whose a3 grows with the
* ratio of 50 ps to the deck's step, by 0.032449 of itself at 27 C and by
* 0.021354 at -40 C when the step is halved. The deck's own floor adds
* 0.00104 in phase, which brings the change of both products to 29.5 and
* 33 dB under the product. The settling time leaves them as they are. The
* outputs are tied to VDD through 1 kohm each, as RCM ties those of the
* stage.
.subckt lesfa_amp INP INN OUTP OUTN IBIAS VDD VSS
rinp INP VSS 50
rinn INN VSS 50
bout OUTP OUTN i = 0.01 * v(INP, INN) - 0.0211 * (1 + (temper > 0 ? 0.032449 : 0.021354) * (5e-11 / step - 1)) * v(INP, INN) * v(INP, INN) * v(INP, INN)
rcmp OUTP VDD 1k
rcmn OUTN VDD 1k
rbias IBIAS VSS 10k
.ends lesfa_amp
