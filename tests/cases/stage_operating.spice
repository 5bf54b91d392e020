* A stand-in of lesfa_amp for smallsig's operating-point prints: the kit
* devices of the stage under their instance names, each held by sources
* inside the cell. Every nfet has its gate at 0.8 V and its drain at 1.2 V
* but xm1 and xmshift, the first and the last device of the prints, whose
* drains stand at the parameters first_drain_v and last_drain_v of the deck.
* Every pfet has its source at VDD, its gate at 0.7 V and its drain at
* 0.3 V. The signal passes through the resistive divider of
* standin_divider.spice.
.subckt lesfa_amp INP INN OUTP OUTN IBIAS VDD VSS
ra INP OUTP 100
rb INN OUTN 100
rc OUTP OUTN 1k
rbias IBIAS VSS 10k
vgate NG VSS 0.8
vdrain ND VSS 1.2
vfirst NF VSS {first_drain_v}
vlast NL VSS {last_drain_v}
vpgate PGATE VSS 0.7
vpdrain PD VSS 0.3
vvc VC VSS 1.2
xm1 NF NG VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.125
xm2 ND NG VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.125
xm3 ND NG VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.125
xm4 ND NG VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.125
xm5 ND NG VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.125
xm6 ND NG VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.125
xmb3 ND NG VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4.17
xmb4 ND NG VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4.17
xmref ND NG VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=6.67
xmc0 ND NG VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.125
xmnp ND NG VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=6.67
xmcp ND NG VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.125
xmp0 PD PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=8
xmpcg PD PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=8
xm5cg ND NG VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.125
xm3r ND NG VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.125
xmps PD PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=8
xm3s ND NG VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.125
xmrefs ND NG VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.5 W=4.17
xmpc PD PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=8
xm5r ND NG VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.125
xmpcs PD PGATE VDD VDD sky130_fd_pr__pfet_01v8_lvt L=4 W=8
xm5cs ND NG VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.125
xm1r ND NG VSS VSS sky130_fd_pr__nfet_01v8_lvt L=0.15 W=3.125
xmshift NL NG VSS VSS sky130_fd_pr__nfet_01v8 L=0.5 W=0.56
.ends lesfa_amp
