* a library that lists the mismatch twin before its plain section
.lib tt_mm
.param mismatch_factor=1
.endl tt_mm

.lib tt
.param mismatch_factor=0
* comments and device lines are left out
r1 a 0 1k
.include "ngspice_models.spice"
.lib 'ngspice_nested.lib' base
.endl tt

.lib open
.param left_open=1
