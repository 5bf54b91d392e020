* The cubic transconductor of standin_cubic.spice with 1.6 uH across the
* outputs, whose zero near 100 MHz with the bench's load leaves the upper
* product's IIP3 under the lower's. The 0.1 ohm breaks the loop of
* inductors that the feeds close at DC. The outputs are tied to VDD through
* 1 kohm each, as RCM ties those of the stage.
.subckt lesfa_amp INP INN OUTP OUTN IBIAS VDD VSS
rinp INP VSS 50
rinn INN VSS 50
bout OUTP OUTN i = 0.01 * v(INP, INN) - 0.0211 * v(INP, INN) * v(INP, INN) * v(INP, INN)
lzero OUTP MID 1.6u
rzero MID OUTN 0.1
rcmp OUTP VDD 1k
rcmn OUTN VDD 1k
rbias IBIAS VSS 10k
.ends lesfa_amp
