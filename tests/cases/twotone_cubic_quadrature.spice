* The linear term of standin_cubic.spice, with the compressive cubic taken
* through a capacitor, so that the cubic's current is C d(v^3)/dt and leads
* the memoryless cubic's by 90 degrees. Both products then stand at -90
* degrees against the fundamentals' phase. C = 33.58 pF gives the cubic the
* 21.1 mA/V^3 of standin_cubic.spice at 100 MHz.
.subckt lesfa_amp INP INN OUTP OUTN IBIAS VDD VSS
rinp INP VSS 50
rinn INN VSS 50
blinear OUTP OUTN i = 0.01 * v(INP, INN)
bcube CUBE VSS v = -v(INP, INN) * v(INP, INN) * v(INP, INN)
ccube CUBE SENSE 33.58p
vsense SENSE VSS 0
fcube OUTP OUTN vsense 1
rbias IBIAS VSS 10k
.ends lesfa_amp
