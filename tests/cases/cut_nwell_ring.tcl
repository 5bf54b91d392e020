# Open the n-well ring of M1 pocket 1 at its top left corner, where only the
# array's own n-well closes it: a 0.1 um channel runs from the pocket's hole
# in the n-well to beyond the array's left edge. The p+ ring stays whole.
addpath cells
addpath $::env(LESFA_OUT)
load [file join $::env(LESFA_OUT) lesfa_pair_array] -silent
select cell ring_m1_p1_lft1
lassign [select bbox] side_left - - -
select cell ring_m1_p1_top1
lassign [select bbox] top_left top_bottom - -
select clear
box [expr {$side_left - 400}]i [expr {$top_bottom + 130}]i [expr {$top_left - 20}]i [expr {$top_bottom + 150}]i
erase nwell
select top cell
save [file join $::env(LESFA_OUT) lesfa_pair_array]
exit 0
