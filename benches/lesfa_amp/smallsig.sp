smallsig: lesfa_amp gain, noise figure, input match and supply current at {vdd} V
xdut inp inn outp outn ibias vdd 0 lesfa_amp
.include conditions.spice
.include ../../build/lesfa_amp_operating.spice

* differential source and a common-mode current into the outputs
vsig sig 0 dc 0 ac 1
esp sp 0 sig 0 0.5
esn sn 0 sig 0 -0.5
icmp 0 outp dc 0 ac 0
icmn 0 outn dc 0 ac 0

.control
op
let idd_ma = -1e3 * i(vdd)
print idd_ma

* gain at 100 MHz and the worst reflection from 10 to 250 MHz
ac lin 241 10meg 250meg
let zin = (v(inp) - v(inn)) / (-i(esp))
let s11 = (zin - 100) / (zin + 100)
let s11_all = db(s11)
meas ac s11_db max s11_all from=10meg to=250meg
let gain_all = db((v(outp) - v(outn)) / (v(inp) - v(inn)))
meas ac gain_db find gain_all at=100meg

* noise figure against the 100 ohm source at 290 K, whose resistors are
* noiseless here
noise v(outp, outn) vsig lin 1 100meg 100meg
let factor = 1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 100)
let nf_db = 10 * log10(mean(factor))
print nf_db

* common-mode impedance of the outputs at 1 MHz
alter vsig acmag = 0
alter icmp acmag = 0.5
alter icmn acmag = 0.5
ac lin 1 1meg 1meg
let output_cm = abs((v(outp) + v(outn)) / 2)
let output_cm_ohm = mean(output_cm)
print output_cm_ohm
.endc
.end
