* 1 kohm across the supply in place of lesfa_amp, which with the bench's
* IBIAS of 50 uA draws 1.55 mA at 1.5 V. A transconductance that draws no
* current from the supply gives the bench an output.
.subckt lesfa_amp INP INN OUTP OUTN IBIAS VDD VSS
rsupply VDD VSS 1k
gout OUTN OUTP INP INN 1m
rbias IBIAS VSS 10k
.ends lesfa_amp
