* lesfa_pair_array with an element that the wiring tool does not read
.subckt lesfa_pair_array D1 G1 S1
Rw0 D1 D1__label2xn0 1
L0 D1__label2xn0 D1__label2xt0 1n
.ends lesfa_pair_array
.end
