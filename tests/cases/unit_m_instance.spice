.subckt lesfa_lvt_unit D G S
XD1 S S S S sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.125
XM1 D G S S sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.125
XM2 S G D S sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.125
M3 D G S S sky130_fd_pr__nfet_01v8 L=0.15 W=3.125
XM4 S G D S sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.125
XD2 S S S S sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.125
.ends
