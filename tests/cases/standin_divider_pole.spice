* The resistive divider of standin_divider.spice with 3.2 pF across the
* outputs, whose gain at 100 MHz is |Z / (200 + Z)| with Z the bench's
* 1 kohm, the divider's 1 kohm and the 3.2 pF in parallel.
.subckt lesfa_amp INP INN OUTP OUTN IBIAS VDD VSS
ra INP OUTP 100
rb INN OUTN 100
rc OUTP OUTN 1k
cpole OUTP OUTN 3.2p
rbias IBIAS VSS 10k
.ends lesfa_amp
