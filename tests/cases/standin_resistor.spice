* 200 ohm across the inputs in place of lesfa_amp, a reflection of 1/3
* against the 100 ohm source. A transconductance that draws no input
* current gives the bench an output.
.subckt lesfa_amp INP INN OUTP OUTN IBIAS VDD VSS
rin INP INN 200
gout OUTN OUTP INP INN 1m
rbias IBIAS VSS 10k
.ends lesfa_amp
