.subckt lesfa_guard_segment TAP NWELL
.ends
