.subckt lesfa_guard_tap TAP WELL
.ends
