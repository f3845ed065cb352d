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
C {iopin.sym} -400 120 0 0 {name=p5 lab=TAIL}
C {iopin.sym} -400 150 0 0 {name=p6 lab=BNP}
C {iopin.sym} -400 180 0 0 {name=p7 lab=BNN}
C {iopin.sym} -400 210 0 0 {name=p8 lab=BPP}
C {iopin.sym} -400 240 0 0 {name=p9 lab=BPN}
T {CROSS-COUPLED PAIRS} 0 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1 W=140.0 L=0.15 nf=28 mult=1 ad=20.3 as=21.75 pd=148.12 ps=158.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l10 lab=P}
C {lab_pin.sym} -20 0 0 0 {name=l11 lab=N}
C {lab_pin.sym} 20 30 0 0 {name=l12 lab=TAIL}
C {lab_pin.sym} 20 0 0 0 {name=l13 lab=BNP}
T {140/0.15 near moderate inversion at 1.35 mA, stack closes at ss. 5 um fingers, which bin to more gm than 10 um, drains inside} -40 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 300 0 0 0 {name=MN2 W=140.0 L=0.15 nf=28 mult=1 ad=20.3 as=21.75 pd=148.12 ps=158.7 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 -30 0 0 {name=l14 lab=N}
C {lab_pin.sym} 280 0 0 0 {name=l15 lab=P}
C {lab_pin.sym} 320 30 0 0 {name=l16 lab=TAIL}
C {lab_pin.sym} 320 0 0 0 {name=l17 lab=BNN}
C {sky130_fd_pr/pfet_01v8.sym} 600 0 0 0 {name=MP1 W=360.0 L=0.15 nf=36 mult=1 ad=52.2 as=55.1 pd=370.44 ps=391.02 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l18 lab=P}
C {lab_pin.sym} 580 0 0 0 {name=l19 lab=N}
C {lab_pin.sym} 620 -30 0 0 {name=l20 lab=VDD}
C {lab_pin.sym} 620 0 0 0 {name=l21 lab=BPP}
T {360/0.15, wide for ss headroom and gm at ff. 10 um fingers} 560 45 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 0 0 0 {name=MP2 W=360.0 L=0.15 nf=36 mult=1 ad=52.2 as=55.1 pd=370.44 ps=391.02 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 30 0 0 {name=l22 lab=N}
C {lab_pin.sym} 880 0 0 0 {name=l23 lab=P}
C {lab_pin.sym} 920 -30 0 0 {name=l24 lab=VDD}
C {lab_pin.sym} 920 0 0 0 {name=l25 lab=BPN}
