* A resistive divider in place of lesfa_amp: 100 ohm from each input to its
* output and 1 kohm across the outputs, which with the bench's 1 kohm load
* gives a gain of 500 / 700.
.subckt lesfa_amp INP INN OUTP OUTN IBIAS VDD VSS
ra INP OUTP 100
rb INN OUTN 100
rc OUTP OUTN 1k
rbias IBIAS VSS 10k
.ends lesfa_amp
