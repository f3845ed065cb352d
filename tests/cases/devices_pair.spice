* an NMOS with gate and drain on the two swinging nets, beside a quiet PMOS
.subckt cell VDD VSS CODE A B MID BP BN
X0 A B MID VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
X1 VDD MID MID BP sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
.ends cell
