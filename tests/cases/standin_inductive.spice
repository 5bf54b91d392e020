* 100 ohm in series with 100 nH across the inputs in place of lesfa_amp,
* whose reflection against the 100 ohm source grows with frequency to
* 20 log10(wL / |200 + jwL|) at 250 MHz. A transconductance that draws no
* input current gives the bench an output.
.subckt lesfa_amp INP INN OUTP OUTN IBIAS VDD VSS
rin INP MID 100
lin MID INN 100n
gout OUTN OUTP INP INN 1m
rbias IBIAS VSS 10k
.ends lesfa_amp
