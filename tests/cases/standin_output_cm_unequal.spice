* The stand-in of standin_output_cm.spice with 3 kohm from OUTN to VDD.
* Equal currents into the outputs then drive a current through the bench's
* 1 kohm load, and the common-mode impedance depends on how the current is
* split between the outputs.
.subckt lesfa_amp INP INN OUTP OUTN IBIAS VDD VSS
rin INP INN 200
gout OUTN OUTP INP INN 1m
rcmp OUTP VDD 1k
rcmn OUTN VDD 3k
rbias IBIAS VSS 10k
.ends lesfa_amp
