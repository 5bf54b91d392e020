* The cubic transconductor of standin_cubic.spice behind a matched line of
* 20 ns, which turns the fundamentals at 100 and 101 MHz 7.2 degrees apart.
* The lower product stays in opposition to 2 phi1 - phi2 and the upper one to
* 2 phi2 - phi1, while each stands 21.6 degrees off the other's reference.
.subckt lesfa_amp INP INN OUTP OUTN IBIAS VDD VSS
rinp INP VSS 50
rinn INN VSS 50
esend SEND VSS INP INN 1
tdelay SEND VSS LATE VSS z0=50 td=20n
rlate LATE VSS 50
bout OUTP OUTN i = 0.01 * v(LATE) - 0.0211 * v(LATE) * v(LATE) * v(LATE)
rbias IBIAS VSS 10k
.ends lesfa_amp
