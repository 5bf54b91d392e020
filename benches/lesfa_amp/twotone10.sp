twotone10: lesfa_amp IIP3 with tones at 10 and 10.5 MHz, -25 dBm each, at {vdd} V
xdut inp inn outp outn ibias vdd 0 lesfa_amp
.include conditions.spice
.param f1=10meg f2=10.5meg settle=7u step=500p
.include twotone.spice
.end
