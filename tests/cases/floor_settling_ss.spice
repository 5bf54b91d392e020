* The cubic transconductor of standin_cubic.spice, whose a3 grows with the
* deck's settling time over 3 us, so that doubling the settling time raises
* both products by 0.022387 of themselves at 27 C (33 dB under the product)
* and by 0.033497 at -40 C (29.5 dB under). The step leaves them as they are.
* The outputs are tied to VDD through 1 kohm each, as RCM ties those of the
* stage.
.subckt lesfa_amp INP INN OUTP OUTN IBIAS VDD VSS
rinp INP VSS 50
rinn INN VSS 50
bout OUTP OUTN i = 0.01 * v(INP, INN) - 0.0211 * (1 + (temper > 0 ? 0.022387 : 0.033497) * (settle / 3e-6 - 1)) * v(INP, INN) * v(INP, INN) * v(INP, INN)
rcmp OUTP VDD 1k
rcmn OUTN VDD 1k
rbias IBIAS VSS 10k
.ends lesfa_amp
