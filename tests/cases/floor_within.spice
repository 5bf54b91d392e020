* The cubic transconductor of standin_cubic.spice, whose a3 grows with the
* ratio of 20 ps to the deck's step at 27 C and with the settling time over
* 3 us at -40 C. Halving the step at 27 C raises both products by 0.029854
* of themselves, 30.5 dB under the product, and doubling the settling time
* at -40 C by 0.026607, 31.5 dB under. The outputs are tied to VDD through
* 1 kohm each, as RCM ties those of the stage.
.subckt lesfa_amp INP INN OUTP OUTN IBIAS VDD VSS
rinp INP VSS 50
rinn INN VSS 50
bout OUTP OUTN i = 0.01 * v(INP, INN) - 0.0211 * (1 + (temper > 0 ? 0.029854 * (2e-11 / step - 1) : 0.026607 * (settle / 3e-6 - 1))) * v(INP, INN) * v(INP, INN) * v(INP, INN)
rcmp OUTP VDD 1k
rcmn OUTN VDD 1k
rbias IBIAS VSS 10k
.ends lesfa_amp
