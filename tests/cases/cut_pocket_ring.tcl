# Delete the second top segment of the p+ ring of M2 pocket 1 from the pair
# array in LESFA_OUT and save it in place.
addpath cells
addpath $::env(LESFA_OUT)
load [file join $::env(LESFA_OUT) lesfa_pair_array] -silent
select cell ring_m2_p1_top2
delete
select top cell
save [file join $::env(LESFA_OUT) lesfa_pair_array]
exit 0
