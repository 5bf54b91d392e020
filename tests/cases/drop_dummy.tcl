# Draw lesfa_lvt_unit without the dummy finger at the end named by LESFA_END
# (left or right) and save it as lesfa_lvt_unit_no_<end> in LESFA_OUT. The
# dummy's gate and its tie pad are erased and its channel becomes diffusion.
addpath cells
load lesfa_lvt_unit -silent
set end $::env(LESFA_END)
set gate_left [dict get {left 0.74 right 3.59} $end]
box [expr {$gate_left - 0.06}]um 0.47um [expr {$gate_left + 0.21}]um 4.26um
erase poly
erase pc
erase nfetlvt
box ${gate_left}um 1.0um [expr {$gate_left + 0.15}]um 4.125um
paint ndiff
save [file join $::env(LESFA_OUT) lesfa_lvt_unit_no_$end]
exit 0
