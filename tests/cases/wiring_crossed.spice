* lesfa_pair_array with a resistor from one net to another
.subckt lesfa_pair_array D1 G1 S1
Rw0 D1 D1__label2xn0 1
Rw1 D1__label2xn0 S1__label4xt0 0.5
.ends lesfa_pair_array
.end
