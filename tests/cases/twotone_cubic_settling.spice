* The cubic of standin_cubic.spice, whose a3 is raised by 20 times the
* voltage of a memory node. The node is charged to 1 V at the operating
* point and let go over the first nanosecond of the run, after which it
* falls with the 2 us of RMEMORY and CMEMORY. It still holds 30 mV at the
* bench's settling time of 7 us, so the figures depend on which period of
* the tone spacing the fourier analysis takes.
.subckt lesfa_amp INP INN OUTP OUTN IBIAS VDD VSS
rinp INP VSS 50
rinn INN VSS 50
vcharge CHARGE VSS pwl(0 1 1n 0)
rmemory CHARGE MEMORY 2k
cmemory MEMORY VSS 1n
bout OUTP OUTN i = 0.01 * v(INP, INN) - 0.0211 * (1 + 20 * v(MEMORY)) * v(INP, INN) * v(INP, INN) * v(INP, INN)
rbias IBIAS VSS 10k
.ends lesfa_amp
