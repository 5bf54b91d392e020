* lesfa_pair_array with wiring that is solved by hand
.subckt lesfa_pair_array D1 G1 S1 D2 G2 S2 D3 G3 S3 D4 G4 S4 VDD VSS
X0 D1__label2xt0 G1__label3xt0 S1__label4xt0 S1__label4xt1 sky130_fd_pr__nfet_01v8_lvt
+ ad=0.65625 pd=3.545 as=0.65625 ps=3.545 w=3.125 l=0.15
X1 S1__label4xt2 G1__label3xt1 D1__label2xt1 S1__label4xt3 sky130_fd_pr__nfet_01v8_lvt w=3.125 l=0.15
X2 D1__label2xt2 G1__label3xt2 S1__label4xt4 S1__label4xt5 sky130_fd_pr__nfet_01v8_lvt w=3.125 l=0.15
X3 S1__label4xt6 S1__label4xt7 S1__label4xt6 S1__label4xt8 sky130_fd_pr__nfet_01v8_lvt w=3.125 l=0.15
X4 D2__label5xt0 G2__label6xt0 S2__label7xt0 S2__label7xt1 sky130_fd_pr__nfet_01v8_lvt w=3.125 l=0.15
X5 D2__label5xt1 G2__label6xt1 S2__label7xt2 S2__label7xt3 sky130_fd_pr__nfet_01v8_lvt w=3.125 l=0.15
X6 D3__label8xt0 G3__label9xt0 S3__label10xt0 S3__label10xt1 sky130_fd_pr__nfet_01v8_lvt w=3.125 l=0.15
X7 D4__label11xt0 G4__label12xt0 S4__label13xt0 S4__label13xt1 sky130_fd_pr__nfet_01v8_lvt w=3.125 l=0.15
* a bridge from D1 to the drains of pocket 1, with the drain of pocket 2 off node n0
Rw0 D1 D1__label2xn0 1
Rw1 D1 D1__label2xn1 2
Rw2 D1__label2xn0 D1__label2xt0 3
Rw3 D1__label2xn1 D1__label2xt1 4
Rw4 D1__label2xn0 D1__label2xn1 5
Rw5 D1__label2xn0 D1__label2xt2 10
Rw6 G1 G1__label3xn0 4
Rw7 G1__label3xn0 G1__label3xt0 2
Rw8 G1__label3xn0 G1__label3xt1 2
Rw9 G1__label3xn0 G1__label3xt2 6
Rw10 S1 S1__label4xt0 1
Rw11 S1__label4xt0 S1__label4xt2 1
Rw12 S1__label4xt2 S1__label4xt4 1
Rw13 S1 S1__label4xt5 0.7
Rw14 S1 S1__label4xt6 0.5
Rw15 D2 D2__label5xt0 2.4
Rw16 D2 D2__label5xt1 10.9
Rw17 G2 G2__label6xt0 5.01
Rw18 G2 G2__label6xt1 9.99
Rw19 S2 S2__label7xt0 0.98
Rw20 S2 S2__label7xt2 3
Rw21 D3 D3__label8xt0 1
Rw22 G3 G3__label9xt0 2
Rw23 S3 S3__label10xt0 0.5
Rw24 D4 D4__label11xt0 1.03
Rw25 G4 G4__label12xt0 2
Rw26 S4 S4__label13xt0 0.46
Cw0 D1__label2xn0 VSS 1e-15
Cw1 G1 VSS 2e-15
.ends lesfa_pair_array
.end
