* 1 kohm from each output to VDD in place of lesfa_amp, as RCM ties the
* stage's outputs. Equal currents into the outputs meet the two resistors in
* parallel, a common-mode impedance of 500 ohm, and none flows in the
* bench's load. 200 ohm across the inputs and a transconductance give the
* other analyses a circuit.
.subckt lesfa_amp INP INN OUTP OUTN IBIAS VDD VSS
rin INP INN 200
gout OUTN OUTP INP INN 1m
rcmp OUTP VDD 1k
rcmn OUTN VDD 1k
rbias IBIAS VSS 10k
.ends lesfa_amp
