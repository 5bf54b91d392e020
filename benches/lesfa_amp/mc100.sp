mc100: lesfa_amp IIP3 at 100 and 101 MHz against iip3_floor_dbm, for mismatch samples at {vdd} V
xdut inp inn outp outn ibias vdd 0 lesfa_amp
.include conditions.spice
.param f1=100meg f2=101meg settle=7u step=50p
.include twotone.spice
.csparam iip3_floor_dbm={iip3_floor_dbm}
.control
let iip3_ok = 0
if iip3_dbm >= iip3_floor_dbm
  let iip3_ok = 1
end
print iip3_ok
.endc
.end
