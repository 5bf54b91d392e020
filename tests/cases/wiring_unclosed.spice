* lesfa_pair_array cut short before its .ends line
.subckt lesfa_pair_array D1 G1 S1
Rw0 D1 D1__label2xn0 1
