* The cubic transconductor of standin_cubic.spice, whose a3 grows with the
* ratio of 50 ps to the deck's step at 27 C and with the settling time over
* 7 us at -40 C. Halving the step at 27 C raises a3 by 0.028808 of itself,
* and with the 0.00104 in phase of the deck's own floor both products by
* 30.5 dB under the product. Doubling the settling time at -40 C raises a3
* by 0.026870, and less the 0.00026 of the deck's own settling both products
* by 31.5 dB under. The outputs are tied to VDD through 1 kohm each, as RCM
* ties those of the stage.
.subckt lesfa_amp INP INN OUTP OUTN IBIAS VDD VSS
rinp INP VSS 50
rinn INN VSS 50
bout OUTP OUTN i = 0.01 * v(INP, INN) - 0.0211 * (1 + (temper > 0 ? 0.028808 * (5e-11 / step - 1) : 0.026870 * (settle / 7e-6 - 1))) * v(INP, INN) * v(INP, INN) * v(INP, INN)
rcmp OUTP VDD 1k
rcmn OUTN VDD 1k
rbias IBIAS VSS 10k
.ends lesfa_amp
