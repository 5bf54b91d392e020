* A matched T attenuator of 6.02 dB on each side in place of lesfa_amp,
* read at its open output by a noiseless 1 S transconductance. At 290 K its
* noise figure is its loss of 4, and at T it is 1 + 3 T / 290 K. The
* transconductance puts the bench's load 44 dB under the attenuator's noise.
.subckt lesfa_amp INP INN OUTP OUTN IBIAS VDD VSS
r1p INP MP 16.6667
r2p MP VSS 66.6667
r3p MP TP 16.6667
r1n INN MN 16.6667
r2n MN VSS 66.6667
r3n MN TN 16.6667
gout OUTN OUTP TP TN 1
rbias IBIAS VSS 10k
.ends lesfa_amp
