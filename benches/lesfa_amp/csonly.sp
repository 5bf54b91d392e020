csonly: IIP3 of lesfa_amp over lesfa_amp_cs, tones at 100 and 101 MHz, -25 dBm each, at {vdd} V
.include ../../build/lesfa_amp_cs.spice
xdut inp inn outp outn ibias vdd 0 lesfa_amp
.include conditions.spice
.param f1=100meg f2=101meg settle=7u step=25p

* saved before the shared block runs its transient, which then holds both stages
.control
save outp_cs outn_cs
.endc
.include twotone.spice

* the same conditions for the stage without its common-gate path
xcs inp_cs inn_cs outp_cs outn_cs ibias_cs vdd 0 lesfa_amp_cs
ibias_cs vdd ibias_cs 50u
rsp_cs sp bp_cs 50
rsn_cs sn bn_cs 50
cbp_cs bp_cs inp_cs 1u
cbn_cs bn_cs inn_cs 1u
lfp_cs vdd outp_cs 1
lfn_cs vdd outn_cs 1
rload_cs outp_cs outn_cs 1k

.control
let iip3_stage_dbm = iip3_dbm
fourier $&spacing v(outp_cs, outn_cs)
let magnitude = fourier21[1]
let cs_lower_dbm = pin_dbm + 10 * log10(magnitude[first] / magnitude[lower])
let cs_upper_dbm = pin_dbm + 10 * log10(magnitude[second] / magnitude[upper])
let iip3_cs_dbm = cs_lower_dbm
if cs_upper_dbm < cs_lower_dbm
  let iip3_cs_dbm = cs_upper_dbm
end
let iip3_gain_db = iip3_stage_dbm - iip3_cs_dbm
print iip3_stage_dbm iip3_cs_dbm iip3_gain_db
.endc
.end
