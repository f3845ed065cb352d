** schematic qvco with its pairs as subcircuits
.subckt qvco VDD VSS IP IN QP QN TAILI TAILQ
*.PININFO VDD:B VSS:B IP:B IN:B QP:B QN:B TAILI:B TAILQ:B
xpairi VDD VSS IP IN TAILI lc_pair
xpairq VDD VSS QP QN TAILQ lc_pair
cw_ip IP VSS 10f m=1
.ends

.subckt lc_pair VDD VSS P N TAIL
XMN1 P N TAIL mid sky130_fd_pr__nfet_01v8 L=0.15 W=140.0 nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7
+ mult=1 m=1
XMN2 N P TAIL mid sky130_fd_pr__nfet_01v8 L=0.15 W=140.0 nf=28 ad=20.3 as=21.75 pd=148.12 ps=158.7
+ mult=1 m=1
XMP1 P N VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=360.0 nf=36 ad=52.2 as=55.1 pd=370.44 ps=391.02 mult=1 m=1
XMP2 N P VDD VDD sky130_fd_pr__pfet_01v8 L=0.15 W=360.0 nf=36 ad=52.2 as=55.1 pd=370.44 ps=391.02 mult=1 m=1
rbody mid 0 1k
.ends
