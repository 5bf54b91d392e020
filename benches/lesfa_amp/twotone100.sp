twotone100: lesfa_amp IIP3 with tones at 100 and 101 MHz, -25 dBm each, at {vdd} V
xdut inp inn outp outn ibias vdd 0 lesfa_amp
.include conditions.spice
.param f1=100meg f2=101meg settle=7u step=50p
.include twotone.spice
.end
