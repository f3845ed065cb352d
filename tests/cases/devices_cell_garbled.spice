* devices_cell.spice with a net of X0 lost
.subckt cell VDD VSS CODE A B MID BP BN
X0 A CODE B sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
X1 VDD MID MID BP sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
X2 MID CODE VSS BN sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15
X3 A MID VSS sky130_fd_pr__res_high_po_0p35 l=30
xhalf VDD VSS INNER half
.ends cell

.subckt half VDD VSS OUT
XM1 OUT OUT VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
+ nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1
.ends half
