* qvco, drawn: one finger of each pair device, a varactor and a pull-up
.subckt qvco VDD VSS IP IN QP QN TAILI TAILQ VTUNE EN
X0 IP IN TAILI VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.8 ps=5.3 w=5 l=0.15
X1 TAILI IP IN VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.8 ps=5.3 w=5 l=0.15
X2 VDD IN IP VDD sky130_fd_pr__pfet_01v8 ad=1.6 pd=10.3 as=1.6 ps=10.3
+ w=10 l=0.15
X3 IN IP VDD VDD sky130_fd_pr__pfet_01v8 ad=1.6 pd=10.3 as=1.6 ps=10.3 w=10 l=0.15
X4 QP QN TAILQ VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.8 ps=5.3 w=5 l=0.15
X5 TAILQ QP QN VSS sky130_fd_pr__nfet_01v8 ad=0.8 pd=5.3 as=0.8 ps=5.3 w=5 l=0.15
X6 VDD QN QP VDD sky130_fd_pr__pfet_01v8 ad=1.6 pd=10.3 as=1.6 ps=10.3 w=10 l=0.15
X7 QN QP VDD VDD sky130_fd_pr__pfet_01v8 ad=1.6 pd=10.3 as=1.6 ps=10.3 w=10 l=0.15
X8 VTUNE IP VTUNE VTUNE sky130_fd_pr__pfet_01v8 ad=1.3 pd=9.3 as=1.3 ps=9.3 w=9 l=0.5
X9 IP EN VDD VDD sky130_fd_pr__pfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.15
X10 kip IN VSS sky130_fd_pr__res_high_po_5p73 l=7.9
C0 IP IN 0.5f
C1 IP VSS 2.1f
.ends

.subckt bias VDD VSS TAILI
X0 TAILI VSS VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.5
.ends
