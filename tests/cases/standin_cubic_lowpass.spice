* The cubic transconductor of standin_cubic.spice with 1.6 pF across the
* outputs, whose pole near 100 MHz with the bench's load leaves the lower
* product's IIP3 under the upper's. The outputs are tied to VDD through 1 kohm
* each, as RCM ties those of the stage, which keeps the transient from
* stalling on the open common mode.
.subckt lesfa_amp INP INN OUTP OUTN IBIAS VDD VSS
rinp INP VSS 50
rinn INN VSS 50
bout OUTP OUTN i = 0.01 * v(INP, INN) - 0.0211 * v(INP, INN) * v(INP, INN) * v(INP, INN)
cpole OUTP OUTN 1.6p
rcmp OUTP VDD 1k
rcmn OUTN VDD 1k
rbias IBIAS VSS 10k
.ends lesfa_amp
