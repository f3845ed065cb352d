v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 30 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 60 0 0 {name=p3 lab=IP}
C {iopin.sym} -400 90 0 0 {name=p4 lab=IN}
C {iopin.sym} -400 120 0 0 {name=p5 lab=QP}
C {iopin.sym} -400 150 0 0 {name=p6 lab=QN}
C {iopin.sym} -400 180 0 0 {name=p7 lab=TAILI}
C {iopin.sym} -400 210 0 0 {name=p8 lab=TAILQ}
C {iopin.sym} -400 240 0 0 {name=p9 lab=VBN}
C {iopin.sym} -400 270 0 0 {name=p10 lab=VBP}
C {iopin.sym} -400 300 0 0 {name=p11 lab=VTUNE}
C {iopin.sym} -400 330 0 0 {name=p12 lab=CODE0}
C {iopin.sym} -400 360 0 0 {name=p13 lab=CODE1}
C {iopin.sym} -400 390 0 0 {name=p14 lab=CODE2}
C {iopin.sym} -400 420 0 0 {name=p15 lab=EN}
C {iopin.sym} -400 450 0 0 {name=p16 lab=BNIP}
C {iopin.sym} -400 480 0 0 {name=p17 lab=BNIN}
C {iopin.sym} -400 510 0 0 {name=p18 lab=BPIP}
C {iopin.sym} -400 540 0 0 {name=p19 lab=BPIN}
C {iopin.sym} -400 570 0 0 {name=p20 lab=BNQP}
C {iopin.sym} -400 600 0 0 {name=p21 lab=BNQN}
C {iopin.sym} -400 630 0 0 {name=p22 lab=BPQP}
C {iopin.sym} -400 660 0 0 {name=p23 lab=BPQN}
C {iopin.sym} -400 690 0 0 {name=p24 lab=VMID}
T {CORES} 0 -80 0 0 0.3 0.3 {}
C {lc_pair.sym} 120 0 0 0 {name=xpairi}
C {lab_pin.sym} 0 -90 0 0 {name=l16 lab=VDD}
C {lab_pin.sym} 0 -70 0 0 {name=l17 lab=VSS}
C {lab_pin.sym} 0 -50 0 0 {name=l18 lab=IP}
C {lab_pin.sym} 0 -30 0 0 {name=l19 lab=IN}
C {lab_pin.sym} 0 -10 0 0 {name=l20 lab=TAILI}
C {lab_pin.sym} 0 10 0 0 {name=l21 lab=BNIP}
C {lab_pin.sym} 0 30 0 0 {name=l22 lab=BNIN}
C {lab_pin.sym} 0 50 0 0 {name=l23 lab=BPIP}
C {lab_pin.sym} 0 70 0 0 {name=l24 lab=BPIN}
T {I core} 0 135 0 0 0 0.15 0.15 {}
C {lc_pair.sym} 420 0 0 0 {name=xpairq}
C {lab_pin.sym} 300 -90 0 0 {name=l25 lab=VDD}
C {lab_pin.sym} 300 -70 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 300 -50 0 0 {name=l27 lab=QP}
C {lab_pin.sym} 300 -30 0 0 {name=l28 lab=QN}
C {lab_pin.sym} 300 -10 0 0 {name=l29 lab=TAILQ}
C {lab_pin.sym} 300 10 0 0 {name=l30 lab=BNQP}
C {lab_pin.sym} 300 30 0 0 {name=l31 lab=BNQN}
C {lab_pin.sym} 300 50 0 0 {name=l32 lab=BPQP}
C {lab_pin.sym} 300 70 0 0 {name=l33 lab=BPQN}
T {Q core, mirror image of the I core} 300 135 0 0 0 0.15 0.15 {}
C {cap_bank.sym} 720 0 0 0 {name=xbanki}
C {lab_pin.sym} 600 -80 0 0 {name=l34 lab=VDD}
C {lab_pin.sym} 600 -60 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 600 -40 0 0 {name=l36 lab=IP}
C {lab_pin.sym} 600 -20 0 0 {name=l37 lab=IN}
C {lab_pin.sym} 600 0 0 0 {name=l38 lab=VTUNE}
C {lab_pin.sym} 600 20 0 0 {name=l39 lab=CODE0}
C {lab_pin.sym} 600 40 0 0 {name=l40 lab=CODE1}
C {lab_pin.sym} 600 60 0 0 {name=l41 lab=CODE2}
C {lab_pin.sym} 600 80 0 0 {name=l41b lab=VMID}
C {cap_bank.sym} 1020 0 0 0 {name=xbankq}
C {lab_pin.sym} 900 -80 0 0 {name=l42 lab=VDD}
C {lab_pin.sym} 900 -60 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 900 -40 0 0 {name=l44 lab=QP}
C {lab_pin.sym} 900 -20 0 0 {name=l45 lab=QN}
C {lab_pin.sym} 900 0 0 0 {name=l46 lab=VTUNE}
C {lab_pin.sym} 900 20 0 0 {name=l47 lab=CODE0}
C {lab_pin.sym} 900 40 0 0 {name=l48 lab=CODE1}
C {lab_pin.sym} 900 60 0 0 {name=l49 lab=CODE2}
C {lab_pin.sym} 900 80 0 0 {name=l49b lab=VMID}
T {COUPLING BRANCHES} 0 270 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 350 0 0 {name=CC0 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 320 0 0 {name=l50 lab=KNIP}
C {lab_pin.sym} 0 380 0 0 {name=l51 lab=QP}
T {Cc 20 x 20 um, about 810 fF, so the body sees most of the drive. Top plate on the body side, where its parasitic is smallest} -40 395 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 300 350 0 0 {name=RS0A W=5.73 L=7.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 320 0 0 {name=l52 lab=KNIP}
C {lab_pin.sym} 300 380 0 0 {name=l53 lab=BNIP}
C {lab_pin.sym} 280 350 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 450 350 0 0 {name=RS0B W=5.73 L=7.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 320 0 0 {name=lb0_0_52 lab=KNIP}
C {lab_pin.sym} 450 380 0 0 {name=lb0_1_53 lab=BNIP}
C {lab_pin.sym} 430 350 0 0 {name=lb0_2_54 lab=VSS}
T {Rs about 250 Ohm as two 5.73 um res_high_po in parallel. The driven devices give most of the lag, so a short Rs keeps more of the drive on the body, and the width keeps its mismatch from moving the lag} 260 395 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/res_high_po.sym} 600 350 0 0 {name=RB0 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 320 0 0 {name=l55 lab=BNIP}
C {lab_pin.sym} 600 380 0 0 {name=l56 lab=VBN}
C {lab_pin.sym} 580 350 0 0 {name=l57 lab=VSS}
T {Rb about 20 kOhm} 560 395 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 700 0 0 {name=CC1 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 670 0 0 {name=l62 lab=KPIP}
C {lab_pin.sym} 0 730 0 0 {name=l63 lab=QP}
C {sky130_fd_pr/res_high_po.sym} 300 700 0 0 {name=RS1A W=5.73 L=7.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 670 0 0 {name=l64 lab=KPIP}
C {lab_pin.sym} 300 730 0 0 {name=l65 lab=BPIP}
C {lab_pin.sym} 280 700 0 0 {name=l66 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 450 700 0 0 {name=RS1B W=5.73 L=7.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 670 0 0 {name=lb1_0_64 lab=KPIP}
C {lab_pin.sym} 450 730 0 0 {name=lb1_1_65 lab=BPIP}
C {lab_pin.sym} 430 700 0 0 {name=lb1_2_66 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 700 0 0 {name=RB1 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 670 0 0 {name=l67 lab=BPIP}
C {lab_pin.sym} 600 730 0 0 {name=l68 lab=VBP}
C {lab_pin.sym} 580 700 0 0 {name=l69 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1050 0 0 {name=CC2 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1020 0 0 {name=l74 lab=KNIN}
C {lab_pin.sym} 0 1080 0 0 {name=l75 lab=QN}
C {sky130_fd_pr/res_high_po.sym} 300 1050 0 0 {name=RS2A W=5.73 L=7.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1020 0 0 {name=l76 lab=KNIN}
C {lab_pin.sym} 300 1080 0 0 {name=l77 lab=BNIN}
C {lab_pin.sym} 280 1050 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 450 1050 0 0 {name=RS2B W=5.73 L=7.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 1020 0 0 {name=lb2_0_76 lab=KNIN}
C {lab_pin.sym} 450 1080 0 0 {name=lb2_1_77 lab=BNIN}
C {lab_pin.sym} 430 1050 0 0 {name=lb2_2_78 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1050 0 0 {name=RB2 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1020 0 0 {name=l79 lab=BNIN}
C {lab_pin.sym} 600 1080 0 0 {name=l80 lab=VBN}
C {lab_pin.sym} 580 1050 0 0 {name=l81 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1400 0 0 {name=CC3 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1370 0 0 {name=l86 lab=KPIN}
C {lab_pin.sym} 0 1430 0 0 {name=l87 lab=QN}
C {sky130_fd_pr/res_high_po.sym} 300 1400 0 0 {name=RS3A W=5.73 L=7.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1370 0 0 {name=l88 lab=KPIN}
C {lab_pin.sym} 300 1430 0 0 {name=l89 lab=BPIN}
C {lab_pin.sym} 280 1400 0 0 {name=l90 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 450 1400 0 0 {name=RS3B W=5.73 L=7.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 1370 0 0 {name=lb3_0_88 lab=KPIN}
C {lab_pin.sym} 450 1430 0 0 {name=lb3_1_89 lab=BPIN}
C {lab_pin.sym} 430 1400 0 0 {name=lb3_2_90 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1400 0 0 {name=RB3 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1370 0 0 {name=l91 lab=BPIN}
C {lab_pin.sym} 600 1430 0 0 {name=l92 lab=VBP}
C {lab_pin.sym} 580 1400 0 0 {name=l93 lab=VSS}
T {COUPLING INTO THE Q CORE, INVERTED BY CROSSING ON THE BODY SIDE} 0 1670 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1750 0 0 {name=CC4 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 1720 0 0 {name=l98 lab=KNQP}
C {lab_pin.sym} 0 1780 0 0 {name=l99 lab=IN}
C {sky130_fd_pr/res_high_po.sym} 300 1750 0 0 {name=RS4A W=5.73 L=7.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 1720 0 0 {name=l100 lab=KNQP}
C {lab_pin.sym} 300 1780 0 0 {name=l101 lab=BNQP}
C {lab_pin.sym} 280 1750 0 0 {name=l102 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 450 1750 0 0 {name=RS4B W=5.73 L=7.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 1720 0 0 {name=lb4_0_100 lab=KNQP}
C {lab_pin.sym} 450 1780 0 0 {name=lb4_1_101 lab=BNQP}
C {lab_pin.sym} 430 1750 0 0 {name=lb4_2_102 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 1750 0 0 {name=RB4 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 1720 0 0 {name=l103 lab=BNQP}
C {lab_pin.sym} 600 1780 0 0 {name=l104 lab=VBN}
C {lab_pin.sym} 580 1750 0 0 {name=l105 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2100 0 0 {name=CC5 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 2070 0 0 {name=l110 lab=KPQP}
C {lab_pin.sym} 0 2130 0 0 {name=l111 lab=IN}
C {sky130_fd_pr/res_high_po.sym} 300 2100 0 0 {name=RS5A W=5.73 L=7.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 2070 0 0 {name=l112 lab=KPQP}
C {lab_pin.sym} 300 2130 0 0 {name=l113 lab=BPQP}
C {lab_pin.sym} 280 2100 0 0 {name=l114 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 450 2100 0 0 {name=RS5B W=5.73 L=7.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 2070 0 0 {name=lb5_0_112 lab=KPQP}
C {lab_pin.sym} 450 2130 0 0 {name=lb5_1_113 lab=BPQP}
C {lab_pin.sym} 430 2100 0 0 {name=lb5_2_114 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 2100 0 0 {name=RB5 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 2070 0 0 {name=l115 lab=BPQP}
C {lab_pin.sym} 600 2130 0 0 {name=l116 lab=VBP}
C {lab_pin.sym} 580 2100 0 0 {name=l117 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2450 0 0 {name=CC6 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 2420 0 0 {name=l122 lab=KNQN}
C {lab_pin.sym} 0 2480 0 0 {name=l123 lab=IP}
C {sky130_fd_pr/res_high_po.sym} 300 2450 0 0 {name=RS6A W=5.73 L=7.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 2420 0 0 {name=l124 lab=KNQN}
C {lab_pin.sym} 300 2480 0 0 {name=l125 lab=BNQN}
C {lab_pin.sym} 280 2450 0 0 {name=l126 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 450 2450 0 0 {name=RS6B W=5.73 L=7.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 2420 0 0 {name=lb6_0_124 lab=KNQN}
C {lab_pin.sym} 450 2480 0 0 {name=lb6_1_125 lab=BNQN}
C {lab_pin.sym} 430 2450 0 0 {name=lb6_2_126 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 2450 0 0 {name=RB6 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 2420 0 0 {name=l127 lab=BNQN}
C {lab_pin.sym} 600 2480 0 0 {name=l128 lab=VBN}
C {lab_pin.sym} 580 2450 0 0 {name=l129 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 2800 0 0 {name=CC7 W=20 L=20 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 0 2770 0 0 {name=l134 lab=KPQN}
C {lab_pin.sym} 0 2830 0 0 {name=l135 lab=IP}
C {sky130_fd_pr/res_high_po.sym} 300 2800 0 0 {name=RS7A W=5.73 L=7.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 300 2770 0 0 {name=l136 lab=KPQN}
C {lab_pin.sym} 300 2830 0 0 {name=l137 lab=BPQN}
C {lab_pin.sym} 280 2800 0 0 {name=l138 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 450 2800 0 0 {name=RS7B W=5.73 L=7.9 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 450 2770 0 0 {name=lb7_0_136 lab=KPQN}
C {lab_pin.sym} 450 2830 0 0 {name=lb7_1_137 lab=BPQN}
C {lab_pin.sym} 430 2800 0 0 {name=lb7_2_138 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 600 2800 0 0 {name=RB7 W=0.35 L=19 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 600 2770 0 0 {name=l139 lab=BPQN}
C {lab_pin.sym} 600 2830 0 0 {name=l140 lab=VBP}
C {lab_pin.sym} 580 2800 0 0 {name=l141 lab=VSS}
T {POWER-DOWN PULL-UPS} 0 3070 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 3150 0 0 {name=MPU0 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 3180 0 0 {name=l146 lab=IP}
C {lab_pin.sym} -20 3150 0 0 {name=l147 lab=EN}
C {lab_pin.sym} 20 3120 0 0 {name=l148 lab=VDD}
C {lab_pin.sym} 20 3150 0 0 {name=l149 lab=VDD}
T {on while EN is low, so no pair device conducts} -40 3195 0 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 3150 0 0 {name=MPU1 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 320 3180 0 0 {name=l150 lab=IN}
C {lab_pin.sym} 280 3150 0 0 {name=l151 lab=EN}
C {lab_pin.sym} 320 3120 0 0 {name=l152 lab=VDD}
C {lab_pin.sym} 320 3150 0 0 {name=l153 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 3150 0 0 {name=MPU2 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 3180 0 0 {name=l154 lab=QP}
C {lab_pin.sym} 580 3150 0 0 {name=l155 lab=EN}
C {lab_pin.sym} 620 3120 0 0 {name=l156 lab=VDD}
C {lab_pin.sym} 620 3150 0 0 {name=l157 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 900 3150 0 0 {name=MPU3 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 920 3180 0 0 {name=l158 lab=QN}
C {lab_pin.sym} 880 3150 0 0 {name=l159 lab=EN}
C {lab_pin.sym} 920 3120 0 0 {name=l160 lab=VDD}
C {lab_pin.sym} 920 3150 0 0 {name=l161 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1200 3150 0 0 {name=MPU4 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 3180 0 0 {name=l162 lab=TAILI}
C {lab_pin.sym} 1180 3150 0 0 {name=l163 lab=EN}
C {lab_pin.sym} 1220 3120 0 0 {name=l164 lab=VDD}
C {lab_pin.sym} 1220 3150 0 0 {name=l165 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1500 3150 0 0 {name=MPU5 W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1520 3180 0 0 {name=l166 lab=TAILQ}
C {lab_pin.sym} 1480 3150 0 0 {name=l167 lab=EN}
C {lab_pin.sym} 1520 3120 0 0 {name=l168 lab=VDD}
C {lab_pin.sym} 1520 3150 0 0 {name=l169 lab=VDD}
