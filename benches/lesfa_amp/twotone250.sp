twotone250: lesfa_amp IIP3 with tones at 250 and 251 MHz, -25 dBm each, at {vdd} V
xdut inp inn outp outn ibias vdd 0 lesfa_amp
.include conditions.spice
.param f1=250meg f2=251meg settle=7u step=20p
.include twotone.spice
.end
