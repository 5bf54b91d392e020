* Each input is fed through 50 ohm and a DC block; the outputs are fed from
* VDD through 1 H, which is open at the tone spacing, and loaded with 1 kohm.
* The source resistors are noiseless, and smallsig adds the noise of the
* source at 290 K by hand, since ngspice gives a resistor with an instance
* temperature the noise of that temperature plus 27 K.
vdd vdd 0 {vdd}
ibias vdd ibias 50u
rsp sp bp 50 noisy=0
rsn sn bn 50 noisy=0
cbp bp inp 1u
cbn bn inn 1u
lfp vdd outp 1
lfn vdd outn 1
rload outp outn 1k
