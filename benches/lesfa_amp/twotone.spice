* Two tones of pin_dbm each, in available power of the 2 x 50 ohm source, so
* that the open-circuit differential amplitude of a tone is sqrt(800 P).
.param pin_dbm=-25
.param tone_amplitude={sqrt(800 * pwr(10, (pin_dbm - 30) / 10))}
.csparam f1={f1}
.csparam f2={f2}
.csparam settle={settle}
.csparam step={step}
.csparam pin_dbm={pin_dbm}
vtone1 sig tone 0 sin(0 {tone_amplitude} {f1})
vtone2 tone 0 0 sin(0 {tone_amplitude} {f2})
esp sp 0 sig 0 0.5
esn sn 0 sig 0 -0.5
.options reltol=1e-6 method=gear

* The fourier grid and harmonic count are set well above what the tones need,
* since the default grid of 200 points folds the upper tone onto the lower
* product. Only the raw magnitude and phase rows of the fourier vector are
* read: the bin at the tone spacing is empty, so the normalised columns mean
* nothing.
.control
set fourgridsize=65536
set nfreqs=300
save outp outn
let spacing = f2 - f1
let stop = settle + 2 / spacing
tran $&step $&stop 0 $&step
fourier $&spacing v(outp, outn)
let magnitude = fourier11[1]
let phase = fourier11[2]
let lower = (2 * f1 - f2) / spacing
let upper = (2 * f2 - f1) / spacing
let first = f1 / spacing
let second = f2 / spacing
let im3_lower_v = magnitude[lower]
let im3_upper_v = magnitude[upper]
let fundamental_lower_v = magnitude[first]
let fundamental_upper_v = magnitude[second]
let iip3_lower_dbm = pin_dbm + 10 * log10(fundamental_lower_v / im3_lower_v)
let iip3_upper_dbm = pin_dbm + 10 * log10(fundamental_upper_v / im3_upper_v)
* each product's phase against the one that the fundamentals give it, in -180 to 180
let im3_lower_deg = phase[lower] - 2 * phase[first] + phase[second]
let im3_lower_deg = im3_lower_deg - 360 * floor((im3_lower_deg + 180) / 360)
let im3_upper_deg = phase[upper] - 2 * phase[second] + phase[first]
let im3_upper_deg = im3_upper_deg - 360 * floor((im3_upper_deg + 180) / 360)
let iip3_dbm = iip3_lower_dbm
if iip3_upper_dbm < iip3_lower_dbm
  let iip3_dbm = iip3_upper_dbm
end
print im3_lower_v im3_upper_v fundamental_lower_v fundamental_upper_v
print im3_lower_deg im3_upper_deg
print iip3_lower_dbm iip3_upper_dbm iip3_dbm
.endc
