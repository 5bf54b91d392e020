* The cubic transconductor of standin_cubic.spice, whose a3 grows with the
* deck's settling time over 7 us, by 0.022653 of itself at 27 C and by
* 0.033756 at -40 C when the settling time is doubled. The deck's own
* settling takes 0.00026 off in phase, which brings the change of both
* products to 33 and 29.5 dB under the product. The step leaves them as they
* are. The outputs are tied to VDD through 1 kohm each, as RCM ties those of
* the stage.
.subckt lesfa_amp INP INN OUTP OUTN IBIAS VDD VSS
rinp INP VSS 50
rinn INN VSS 50
bout OUTP OUTN i = 0.01 * v(INP, INN) - 0.0211 * (1 + (temper > 0 ? 0.022653 : 0.033756) * (settle / 7e-6 - 1)) * v(INP, INN) * v(INP, INN) * v(INP, INN)
rcmp OUTP VDD 1k
rcmn OUTN VDD 1k
rbias IBIAS VSS 10k
.ends lesfa_amp
