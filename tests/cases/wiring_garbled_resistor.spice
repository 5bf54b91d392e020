* lesfa_pair_array with a resistor value that is not a number
.subckt lesfa_pair_array D1 G1 S1
Rw0 D1 D1__label2xn0 1
Rw1 D1__label2xn0 D1__label2xt0 0.5ohm
.ends lesfa_pair_array
.end
