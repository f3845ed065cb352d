v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 60 0 0 {name=p3 lab=P}
C {iopin.sym} -400 90 0 0 {name=p4 lab=N}
C {iopin.sym} -400 120 0 0 {name=p5 lab=VTUNE}
C {iopin.sym} -400 150 0 0 {name=p6 lab=CODE0}
C {iopin.sym} -400 180 0 0 {name=p7 lab=CODE1}
C {iopin.sym} -400 210 0 0 {name=p8 lab=CODE2}
C {iopin.sym} -400 240 0 0 {name=p9 lab=VMID}
T {BIT 0} 0 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 100 0 0 {name=C0P W=8.41 L=8.41 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 70 0 0 {name=l9 lab=P}
C {lab_pin.sym} 0 130 0 0 {name=l10 lab=A0}
T {1 x 134 fF each side. Tank on the top plates of both MIMs, so the switch nodes carry the bottom-plate parasitic} -40 145 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 100 0 0 {name=MS0 W=30 L=0.15 nf=2 mult=1 ad=4.35 as=8.7 pd=30.58 ps=61.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 70 0 0 {name=l11 lab=A0}
C {lab_pin.sym} 280 100 0 0 {name=l12 lab=CODE0}
C {lab_pin.sym} 320 130 0 0 {name=l13 lab=B0}
C {lab_pin.sym} 320 100 0 0 {name=l14 lab=VSS}
T {switch scaled with the bit} 260 145 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 100 0 0 {name=C0N W=8.41 L=8.41 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 70 0 0 {name=l15 lab=N}
C {lab_pin.sym} 600 130 0 0 {name=l16 lab=B0}
C {sky130_fd_pr/res_high_po.sym} 900 100 0 0 {name=R0A W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 70 0 0 {name=l17 lab=A0}
C {lab_pin.sym} 900 130 0 0 {name=l18 lab=CODEB0}
C {lab_pin.sym} 880 100 0 0 {name=l19 lab=VSS}
T {bias to the inverse bit, so an off switch sits at VMID, mid-rail, and its nodes swing inside the 1.8 V range} 860 145 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 1200 100 0 0 {name=R0B W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 70 0 0 {name=l20 lab=B0}
C {lab_pin.sym} 1200 130 0 0 {name=l21 lab=CODEB0}
C {lab_pin.sym} 1180 100 0 0 {name=l22 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 100 0 0 {name=MIP0 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 130 0 0 {name=l23 lab=CODEB0}
C {lab_pin.sym} 1480 100 0 0 {name=l24 lab=CODE0}
C {lab_pin.sym} 1520 70 0 0 {name=l25 lab=VMID}
C {lab_pin.sym} 1520 100 0 0 {name=l26 lab=VDD}
T {L 0.5 for low leakage; source on VMID, well on VDD, carries leakage only} 1460 145 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=MIN0 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 320 0 0 {name=l27 lab=CODEB0}
C {lab_pin.sym} -20 350 0 0 {name=l28 lab=CODE0}
C {lab_pin.sym} 20 380 0 0 {name=l29 lab=VSS}
C {lab_pin.sym} 20 350 0 0 {name=l30 lab=VSS}
T {BIT 1} 0 620 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=C1P W=11.98 L=11.98 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l31 lab=P}
C {lab_pin.sym} 0 730 0 0 {name=l32 lab=A1}
T {2 x 134 fF each side} -40 745 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 700 0 0 {name=MS1 W=60 L=0.15 nf=4 mult=1 ad=8.7 as=13.05 pd=61.16 ps=91.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 670 0 0 {name=l33 lab=A1}
C {lab_pin.sym} 280 700 0 0 {name=l34 lab=CODE1}
C {lab_pin.sym} 320 730 0 0 {name=l35 lab=B1}
C {lab_pin.sym} 320 700 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 700 0 0 {name=C1N W=11.98 L=11.98 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 670 0 0 {name=l37 lab=N}
C {lab_pin.sym} 600 730 0 0 {name=l38 lab=B1}
C {sky130_fd_pr/res_high_po.sym} 900 700 0 0 {name=R1A W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 670 0 0 {name=l39 lab=A1}
C {lab_pin.sym} 900 730 0 0 {name=l40 lab=CODEB1}
C {lab_pin.sym} 880 700 0 0 {name=l41 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 700 0 0 {name=R1B W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 670 0 0 {name=l42 lab=B1}
C {lab_pin.sym} 1200 730 0 0 {name=l43 lab=CODEB1}
C {lab_pin.sym} 1180 700 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 700 0 0 {name=MIP1 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 730 0 0 {name=l45 lab=CODEB1}
C {lab_pin.sym} 1480 700 0 0 {name=l46 lab=CODE1}
C {lab_pin.sym} 1520 670 0 0 {name=l47 lab=VMID}
C {lab_pin.sym} 1520 700 0 0 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 950 0 0 {name=MIN1 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 920 0 0 {name=l49 lab=CODEB1}
C {lab_pin.sym} -20 950 0 0 {name=l50 lab=CODE1}
C {lab_pin.sym} 20 980 0 0 {name=l51 lab=VSS}
C {lab_pin.sym} 20 950 0 0 {name=l52 lab=VSS}
T {BIT 2} 0 1220 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1300 0 0 {name=C2P W=16.99 L=16.99 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l53 lab=P}
C {lab_pin.sym} 0 1330 0 0 {name=l54 lab=A2}
T {4 x 134 fF each side} -40 1345 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 1300 0 0 {name=MS2 W=120 L=0.15 nf=8 mult=1 ad=17.4 as=21.75 pd=122.32 ps=152.9 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1270 0 0 {name=l55 lab=A2}
C {lab_pin.sym} 280 1300 0 0 {name=l56 lab=CODE2}
C {lab_pin.sym} 320 1330 0 0 {name=l57 lab=B2}
C {lab_pin.sym} 320 1300 0 0 {name=l58 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 1300 0 0 {name=C2N W=16.99 L=16.99 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 600 1270 0 0 {name=l59 lab=N}
C {lab_pin.sym} 600 1330 0 0 {name=l60 lab=B2}
C {sky130_fd_pr/res_high_po.sym} 900 1300 0 0 {name=R2A W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 900 1270 0 0 {name=l61 lab=A2}
C {lab_pin.sym} 900 1330 0 0 {name=l62 lab=CODEB2}
C {lab_pin.sym} 880 1300 0 0 {name=l63 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 1200 1300 0 0 {name=R2B W=0.35 L=30 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1270 0 0 {name=l64 lab=B2}
C {lab_pin.sym} 1200 1330 0 0 {name=l65 lab=CODEB2}
C {lab_pin.sym} 1180 1300 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 1300 0 0 {name=MIP2 W=1 L=0.5 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 1330 0 0 {name=l67 lab=CODEB2}
C {lab_pin.sym} 1480 1300 0 0 {name=l68 lab=CODE2}
C {lab_pin.sym} 1520 1270 0 0 {name=l69 lab=VMID}
C {lab_pin.sym} 1520 1300 0 0 {name=l70 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 0 1550 0 0 {name=MIN2 W=0.5 L=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1520 0 0 {name=l71 lab=CODEB2}
C {lab_pin.sym} -20 1550 0 0 {name=l72 lab=CODE2}
C {lab_pin.sym} 20 1580 0 0 {name=l73 lab=VSS}
C {lab_pin.sym} 20 1550 0 0 {name=l74 lab=VSS}
T {VARACTOR AND FIXED CAPACITANCE} 0 1820 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1900 0 0 {name=MVP W=90 L=0.5 nf=10 mult=1 ad=13.05 as=15.66 pd=92.9 ps=111.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1930 0 0 {name=l75 lab=VTUNE}
C {lab_pin.sym} -20 1900 0 0 {name=l76 lab=P}
C {lab_pin.sym} 20 1870 0 0 {name=l77 lab=VTUNE}
C {lab_pin.sym} 20 1900 0 0 {name=l78 lab=VTUNE}
T {gate on the tank, well and S/D on VTUNE} -40 1945 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 1900 0 0 {name=MVN W=90 L=0.5 nf=10 mult=1 ad=13.05 as=15.66 pd=92.9 ps=111.48 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 1930 0 0 {name=l79 lab=VTUNE}
C {lab_pin.sym} 280 1900 0 0 {name=l80 lab=N}
C {lab_pin.sym} 320 1870 0 0 {name=l81 lab=VTUNE}
C {lab_pin.sym} 320 1900 0 0 {name=l82 lab=VTUNE}
C {sky130_fd_pr/cap_mim_m3_1.sym} 900 1900 0 0 {name=CFP W=9.6 L=9.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 900 1870 0 0 {name=l85 lab=P}
C {lab_pin.sym} 900 1930 0 0 {name=l86 lab=N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1050 1900 0 0 {name=CFN W=9.6 L=9.6 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1050 1870 0 0 {name=l85b lab=N}
C {lab_pin.sym} 1050 1930 0 0 {name=l86b lab=P}
T {fixed part of the band, two halves with opposite plates so P and N see the same bottom-plate parasitic} 860 1945 0 0 0 0.15 0.15 {}
