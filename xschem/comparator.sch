v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MENP W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=VDD}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=EN}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=ENB}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {enable inverter} 60 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=MENN W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 -30 0 0 {name=l5 lab=ENB}
C {lab_pin.sym} 680 0 0 0 {name=l6 lab=EN}
C {lab_pin.sym} 720 30 0 0 {name=l7 lab=VSS}
C {lab_pin.sym} 720 0 0 0 {name=l8 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=MCKP W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l9 lab=VDD}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=CLK}
C {lab_pin.sym} 1420 30 0 0 {name=l11 lab=CKB}
C {lab_pin.sym} 1420 0 0 0 {name=l12 lab=VDD}
T {strobe inverter} 1460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 0 0 0 {name=MCKN W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l13 lab=CKB}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=CLK}
C {lab_pin.sym} 2120 30 0 0 {name=l15 lab=VSS}
C {lab_pin.sym} 2120 0 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 0 0 0 {name=MT W=8 L=0.15 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l17 lab=VDD}
C {lab_pin.sym} 2780 0 0 0 {name=l18 lab=CKB}
C {lab_pin.sym} 2820 30 0 0 {name=l19 lab=TAIL}
C {lab_pin.sym} 2820 0 0 0 {name=l20 lab=VDD}
T {tail, on while CLK is high} 2860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 0 0 0 {name=MPUT W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 -30 0 0 {name=l21 lab=VDD}
C {lab_pin.sym} 3480 0 0 0 {name=l22 lab=EN}
C {lab_pin.sym} 3520 30 0 0 {name=l23 lab=TAIL}
C {lab_pin.sym} 3520 0 0 0 {name=l24 lab=VDD}
T {tail to VDD in power-down} 3560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=M1 W=16 L=1.5 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l25 lab=TAIL}
C {lab_pin.sym} -20 300 0 0 {name=l26 lab=INP}
C {lab_pin.sym} 20 330 0 0 {name=l27 lab=X1}
C {lab_pin.sym} 20 300 0 0 {name=l28 lab=VDD}
T {input pair, 24 um2 each, pair sigma 1.7 mV} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 300 0 0 {name=M2 W=16 L=1.5 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 270 0 0 {name=l29 lab=TAIL}
C {lab_pin.sym} 680 300 0 0 {name=l30 lab=INM}
C {lab_pin.sym} 720 330 0 0 {name=l31 lab=X2}
C {lab_pin.sym} 720 300 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1400 300 0 0 {name=M3 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 270 0 0 {name=l33 lab=X1}
C {lab_pin.sym} 1380 300 0 0 {name=l34 lab=D2}
C {lab_pin.sym} 1420 330 0 0 {name=l35 lab=D1}
C {lab_pin.sym} 1420 300 0 0 {name=l36 lab=VDD}
T {latch, L = 0.5 for matching} 1460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 300 0 0 {name=M4 W=4 L=0.5 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l37 lab=X2}
C {lab_pin.sym} 2080 300 0 0 {name=l38 lab=D1}
C {lab_pin.sym} 2120 330 0 0 {name=l39 lab=D2}
C {lab_pin.sym} 2120 300 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=M5 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l41 lab=D1}
C {lab_pin.sym} 2780 300 0 0 {name=l42 lab=D2}
C {lab_pin.sym} 2820 330 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 2820 300 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 3500 300 0 0 {name=M6 W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 270 0 0 {name=l45 lab=D2}
C {lab_pin.sym} 3480 300 0 0 {name=l46 lab=D1}
C {lab_pin.sym} 3520 330 0 0 {name=l47 lab=VSS}
C {lab_pin.sym} 3520 300 0 0 {name=l48 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MRD1 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l49 lab=D1}
C {lab_pin.sym} -20 600 0 0 {name=l50 lab=CKB}
C {lab_pin.sym} 20 630 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 600 0 0 {name=l52 lab=VSS}
T {reset low while CLK is low, 1/0.5 because their release at the strobe edge sets part of the offset} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 600 0 0 {name=MRD2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 570 0 0 {name=l53 lab=D2}
C {lab_pin.sym} 680 600 0 0 {name=l54 lab=CKB}
C {lab_pin.sym} 720 630 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 720 600 0 0 {name=l56 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 600 0 0 {name=MRX1 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 570 0 0 {name=l57 lab=X1}
C {lab_pin.sym} 1380 600 0 0 {name=l58 lab=CKB}
C {lab_pin.sym} 1420 630 0 0 {name=l59 lab=VSS}
C {lab_pin.sym} 1420 600 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 600 0 0 {name=MRX2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 570 0 0 {name=l61 lab=X2}
C {lab_pin.sym} 2080 600 0 0 {name=l62 lab=CKB}
C {lab_pin.sym} 2120 630 0 0 {name=l63 lab=VSS}
C {lab_pin.sym} 2120 600 0 0 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 600 0 0 {name=MQP1 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 570 0 0 {name=l65 lab=VDD}
C {lab_pin.sym} 2780 600 0 0 {name=l66 lab=D1}
C {lab_pin.sym} 2820 630 0 0 {name=l67 lab=QA}
C {lab_pin.sym} 2820 600 0 0 {name=l68 lab=VDD}
T {DET = NOR(D1, ENB, DETB)} 2860 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 600 0 0 {name=MQP2 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 570 0 0 {name=l69 lab=QA}
C {lab_pin.sym} 3480 600 0 0 {name=l70 lab=ENB}
C {lab_pin.sym} 3520 630 0 0 {name=l71 lab=QB}
C {lab_pin.sym} 3520 600 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=MQP3 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 0 {name=l73 lab=QB}
C {lab_pin.sym} -20 900 0 0 {name=l74 lab=DETB}
C {lab_pin.sym} 20 930 0 0 {name=l75 lab=DET}
C {lab_pin.sym} 20 900 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 900 0 0 {name=MQN1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 870 0 0 {name=l77 lab=DET}
C {lab_pin.sym} 680 900 0 0 {name=l78 lab=D1}
C {lab_pin.sym} 720 930 0 0 {name=l79 lab=VSS}
C {lab_pin.sym} 720 900 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 900 0 0 {name=MQN2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 870 0 0 {name=l81 lab=DET}
C {lab_pin.sym} 1380 900 0 0 {name=l82 lab=ENB}
C {lab_pin.sym} 1420 930 0 0 {name=l83 lab=VSS}
C {lab_pin.sym} 1420 900 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 900 0 0 {name=MQN3 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 870 0 0 {name=l85 lab=DET}
C {lab_pin.sym} 2080 900 0 0 {name=l86 lab=DETB}
C {lab_pin.sym} 2120 930 0 0 {name=l87 lab=VSS}
C {lab_pin.sym} 2120 900 0 0 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2800 900 0 0 {name=MBP1 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 870 0 0 {name=l89 lab=VDD}
C {lab_pin.sym} 2780 900 0 0 {name=l90 lab=D2}
C {lab_pin.sym} 2820 930 0 0 {name=l91 lab=BA}
C {lab_pin.sym} 2820 900 0 0 {name=l92 lab=VDD}
T {DETB = NOR(D2, VSS, DET), built as the DET gate} 2860 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3500 900 0 0 {name=MBP2 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 870 0 0 {name=l93 lab=BB}
C {lab_pin.sym} 3480 900 0 0 {name=l94 lab=DET}
C {lab_pin.sym} 3520 930 0 0 {name=l95 lab=DETB}
C {lab_pin.sym} 3520 900 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MBN1 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l97 lab=DETB}
C {lab_pin.sym} -20 1200 0 0 {name=l98 lab=D2}
C {lab_pin.sym} 20 1230 0 0 {name=l99 lab=VSS}
C {lab_pin.sym} 20 1200 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 1200 0 0 {name=MBN2 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1170 0 0 {name=l101 lab=DETB}
C {lab_pin.sym} 680 1200 0 0 {name=l102 lab=DET}
C {lab_pin.sym} 720 1230 0 0 {name=l103 lab=VSS}
C {lab_pin.sym} 720 1200 0 0 {name=l104 lab=VSS}
C {capa.sym} 1400 1200 0 0 {name=cw_tail m=1 value=5f}
C {lab_pin.sym} 1400 1170 0 0 {name=l105 lab=TAIL}
C {lab_pin.sym} 1400 1230 0 0 {name=l106 lab=VSS}
T {estimated wire load, 25 um} 1460 1140 0 0 0.2 0.2 {}
C {capa.sym} 2100 1200 0 0 {name=cw_det m=1 value=10f}
C {lab_pin.sym} 2100 1170 0 0 {name=l107 lab=DET}
C {lab_pin.sym} 2100 1230 0 0 {name=l108 lab=VSS}
T {estimated wire load, 50 um} 2160 1140 0 0 0.2 0.2 {}
C {iopin.sym} -300 1800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 1820 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 1840 0 0 {name=p3 lab=INP}
C {iopin.sym} -300 1860 0 0 {name=p4 lab=INM}
C {iopin.sym} -300 1880 0 0 {name=p5 lab=CLK}
C {iopin.sym} -300 1900 0 0 {name=p6 lab=EN}
C {iopin.sym} -300 1920 0 0 {name=p7 lab=DET}
T {DET is high when INP is above INM at the last strobe, and low while EN is low} 0 1800 0 0 0.25 0.25 {}
T {Diffusion: ad, as = W/nf x 0.29 um per strip, pd, ps = 2 (W/nf + 0.29) per strip} 0 1840 0 0 0.25 0.25 {}
C {sky130_fd_pr/nfet_01v8.sym} 4200 900 0 0 {name=MQN4 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4220 870 0 0 {name=l200 lab=QB}
C {lab_pin.sym} 4180 900 0 0 {name=l201 lab=ENB}
C {lab_pin.sym} 4220 930 0 0 {name=l202 lab=VSS}
C {lab_pin.sym} 4220 900 0 0 {name=l203 lab=VSS}
T {QB sits between two off pfets in power-down, so it is pulled to VSS} 4260 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 4900 900 0 0 {name=MBP3 W=1.5 L=0.15 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 4920 870 0 0 {name=l204 lab=BA}
C {lab_pin.sym} 4880 900 0 0 {name=l205 lab=VSS}
C {lab_pin.sym} 4920 930 0 0 {name=l206 lab=BB}
C {lab_pin.sym} 4920 900 0 0 {name=l207 lab=VDD}
T {always on, in place of the ENB device of the DET gate} 4960 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 5600 900 0 0 {name=MBN3 W=0.5 L=0.15 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 5620 870 0 0 {name=l208 lab=DETB}
C {lab_pin.sym} 5580 900 0 0 {name=l209 lab=VSS}
C {lab_pin.sym} 5620 930 0 0 {name=l210 lab=VSS}
C {lab_pin.sym} 5620 900 0 0 {name=l211 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 6300 900 0 0 {name=MBN4 W=0.42 L=0.15 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 6320 870 0 0 {name=l212 lab=BB}
C {lab_pin.sym} 6280 900 0 0 {name=l213 lab=VSS}
C {lab_pin.sym} 6320 930 0 0 {name=l214 lab=VSS}
C {lab_pin.sym} 6320 900 0 0 {name=l215 lab=VSS}
T {off, so D1 and D2 see equal gates and equal drains behind them} 5660 840 0 0 0.2 0.2 {}
