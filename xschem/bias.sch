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
C {sky130_fd_pr/nfet_01v8.sym} 1400 0 0 0 {name=MSWN W=10 L=0.5 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 -30 0 0 {name=l9 lab=IBIAS}
C {lab_pin.sym} 1380 0 0 0 {name=l10 lab=EN}
C {lab_pin.sym} 1420 30 0 0 {name=l11 lab=NB}
C {lab_pin.sym} 1420 0 0 0 {name=l12 lab=VSS}
T {IBIAS switch, opens the pin in power-down, wide to keep the source pfet saturated at 1.7 V} 1460 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=MSWP W=10 L=0.5 nf=2 mult=1 ad=1.45 as=2.9 pd=10.58 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l13 lab=IBIAS}
C {lab_pin.sym} 2080 0 0 0 {name=l14 lab=ENB}
C {lab_pin.sym} 2120 30 0 0 {name=l15 lab=NB}
C {lab_pin.sym} 2120 0 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2800 0 0 0 {name=MDIO W=15 L=0.5 nf=3 mult=1 ad=2.9 as=2.9 pd=21.16 ps=21.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 -30 0 0 {name=l17 lab=NX}
C {lab_pin.sym} 2780 0 0 0 {name=l18 lab=NB}
C {lab_pin.sym} 2820 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 2820 0 0 0 {name=l20 lab=VSS}
T {mirror diode, 50 uA, same 5 um fingers as the tails} 2860 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 3500 0 0 0 {name=RLVL W=0.35 L=8.6 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 3500 -30 0 0 {name=l21 lab=NB}
C {lab_pin.sym} 3500 30 0 0 {name=l22 lab=NX}
C {lab_pin.sym} 3480 0 0 0 {name=l23 lab=VSS}
T {9.5k drops the diode drain to the tails' Vds} 3560 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=MPDN W=1 L=0.15 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 0 {name=l24 lab=NB}
C {lab_pin.sym} -20 300 0 0 {name=l25 lab=ENB}
C {lab_pin.sym} 20 330 0 0 {name=l26 lab=VSS}
C {lab_pin.sym} 20 300 0 0 {name=l27 lab=VSS}
T {mirror gate to VSS in power-down} 60 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 300 0 0 {name=RRMP W=0.35 L=4.3 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 270 0 0 {name=l28 lab=NB}
C {lab_pin.sym} 700 330 0 0 {name=l29 lab=TG}
C {lab_pin.sym} 680 300 0 0 {name=l30 lab=VSS}
T {5.2k with 2.7 pF, gate ramp 10-90% over 30 ns or more} 760 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 300 0 0 {name=CRMP model=cap_mim_m3_1 W=16 L=16 MF=1 spiceprefix=X}
C {lab_pin.sym} 1400 270 0 0 {name=l31 lab=TG}
C {lab_pin.sym} 1400 330 0 0 {name=l32 lab=VSS}
T {0.5 pF beside 2.2 pF of tail gates} 1460 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2100 300 0 0 {name=MTLI W=485 L=0.5 nf=97 mult=1 ad=69.6 as=71.05 pd=507.84 ps=518.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 270 0 0 {name=l33 lab=TAILI}
C {lab_pin.sym} 2080 300 0 0 {name=l34 lab=TG}
C {lab_pin.sym} 2120 330 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 2120 300 0 0 {name=l36 lab=VSS}
T {tail I, 1.62 mA at 1:32.3, Vdsat 0.12 V} 2160 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2800 300 0 0 {name=MTLQ W=485 L=0.5 nf=97 mult=1 ad=69.6 as=71.05 pd=507.84 ps=518.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2820 270 0 0 {name=l37 lab=TAILQ}
C {lab_pin.sym} 2780 300 0 0 {name=l38 lab=TG}
C {lab_pin.sym} 2820 330 0 0 {name=l39 lab=VSS}
C {lab_pin.sym} 2820 300 0 0 {name=l40 lab=VSS}
T {tail Q, same as tail I} 2860 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=RVBP W=0.35 L=6.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l45 lab=VDD}
C {lab_pin.sym} 0 630 0 0 {name=l46 lab=VBP}
C {lab_pin.sym} -20 600 0 0 {name=l47 lab=VSS}
T {7.3k unit, VBP = VDD - VDD/6 from six like units, so the sheet resistance cancels} 60 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 600 0 0 {name=CVBP model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 570 0 0 {name=l48 lab=VBP}
C {lab_pin.sym} 700 630 0 0 {name=l49 lab=VDD}
T {0.25 pF decoupling, small to settle fast at wake-up} 760 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=RVBN W=0.35 L=6.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 870 0 0 {name=l66 lab=VBN}
C {lab_pin.sym} 0 930 0 0 {name=l67 lab=VSS}
C {lab_pin.sym} -20 900 0 0 {name=l68 lab=VSS}
T {7.3k unit, VBN = VDD/6 from six like units} 60 840 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 900 0 0 {name=CVBN model=cap_mim_m3_1 W=11 L=11 MF=1 spiceprefix=X}
C {lab_pin.sym} 700 870 0 0 {name=l69 lab=VBN}
C {lab_pin.sym} 700 930 0 0 {name=l70 lab=VSS}
T {0.25 pF decoupling} 760 840 0 0 0.2 0.2 {}
C {capa.sym} 1400 900 0 0 {name=cw_nb m=1 value=10f}
C {lab_pin.sym} 1400 870 0 0 {name=l71 lab=NB}
C {lab_pin.sym} 1400 930 0 0 {name=l72 lab=VSS}
T {estimated wire load, 50 um} 1460 840 0 0 0.2 0.2 {}
C {capa.sym} 2100 900 0 0 {name=cw_tg m=1 value=20f}
C {lab_pin.sym} 2100 870 0 0 {name=l73 lab=TG}
C {lab_pin.sym} 2100 930 0 0 {name=l74 lab=VSS}
T {estimated wire load, 100 um} 2160 840 0 0 0.2 0.2 {}
C {capa.sym} 2800 900 0 0 {name=cw_vbn m=1 value=20f}
C {lab_pin.sym} 2800 870 0 0 {name=l75 lab=VBN}
C {lab_pin.sym} 2800 930 0 0 {name=l76 lab=VSS}
T {estimated wire load, 100 um} 2860 840 0 0 0.2 0.2 {}
C {capa.sym} 3500 900 0 0 {name=cw_vbp m=1 value=20f}
C {lab_pin.sym} 3500 870 0 0 {name=l77 lab=VBP}
C {lab_pin.sym} 3500 930 0 0 {name=l78 lab=VSS}
T {estimated wire load, 100 um} 3560 840 0 0 0.2 0.2 {}
C {iopin.sym} -300 1800 0 0 {name=p1 lab=VDD}
C {iopin.sym} -300 1820 0 0 {name=p2 lab=VSS}
C {iopin.sym} -300 1840 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -300 1860 0 0 {name=p4 lab=EN}
C {iopin.sym} -300 1880 0 0 {name=p5 lab=TAILI}
C {iopin.sym} -300 1900 0 0 {name=p6 lab=TAILQ}
C {iopin.sym} -300 1920 0 0 {name=p7 lab=VBN}
C {iopin.sym} -300 1940 0 0 {name=p8 lab=VBP}
C {iopin.sym} -300 1960 0 0 {name=p9 lab=NB}
T {NB is the unramped mirror gate for the detector bleed sinks} 0 1800 0 0 0.25 0.25 {}
T {Diffusion: ad, as = W/nf x 0.29 um per strip, pd, ps = 2 (W/nf + 0.29) per strip} 0 1840 0 0 0.25 0.25 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=RMIDH W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 0 {name=lmid1 lab=VDD}
C {lab_pin.sym} 0 1230 0 0 {name=lmid2 lab=VMID}
C {lab_pin.sym} -20 1200 0 0 {name=lmid3 lab=VSS}
T {mid-rail for the bank's off switch nodes, VDD/2 from like resistors, 55k each} 60 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 1200 0 0 {name=RMIDL W=0.35 L=60 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 1170 0 0 {name=lmid4 lab=VMID}
C {lab_pin.sym} 700 1230 0 0 {name=lmid5 lab=MIDF}
C {lab_pin.sym} 680 1200 0 0 {name=lmid6 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1400 1200 0 0 {name=MMID W=2 L=0.5 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1420 1170 0 0 {name=lmid7 lab=MIDF}
C {lab_pin.sym} 1380 1200 0 0 {name=lmid8 lab=EN}
C {lab_pin.sym} 1420 1230 0 0 {name=lmid9 lab=VSS}
C {lab_pin.sym} 1420 1200 0 0 {name=lmid10 lab=VSS}
T {off in power-down, so VMID rises to VDD and holds every off switch off} 1460 1140 0 0 0.2 0.2 {}
C {iopin.sym} -300 1980 0 0 {name=p10 lab=VMID}
C {sky130_fd_pr/nfet_01v8.sym} 0 1500 0 0 {name=MHLI W=0.42 L=4 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1470 0 0 {name=lbMHLI1 lab=TAILI}
C {lab_pin.sym} -20 1500 0 0 {name=lbMHLI2 lab=EN}
C {lab_pin.sym} 20 1530 0 0 {name=lbMHLI3 lab=VSS}
C {lab_pin.sym} 20 1500 0 0 {name=lbMHLI4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 1500 0 0 {name=MHLQ W=0.42 L=4 nf=1 mult=1 ad=0.122 as=0.122 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 720 1470 0 0 {name=lbMHLQ1 lab=TAILQ}
C {lab_pin.sym} 680 1500 0 0 {name=lbMHLQ2 lab=EN}
C {lab_pin.sym} 720 1530 0 0 {name=lbMHLQ3 lab=VSS}
C {lab_pin.sym} 720 1500 0 0 {name=lbMHLQ4 lab=VSS}
T {tail hold: on with EN, it pulls the tail node off VDD as the pull-ups release, before the ramped tail conducts. Long and narrow, so it adds about 1% to the tail while running} 60 1440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 600 0 0 {name=RVBP1 W=0.35 L=6.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 570 0 0 {name=lbRVBP11 lab=VBP}
C {lab_pin.sym} 1400 630 0 0 {name=lbRVBP12 lab=VBP1}
C {lab_pin.sym} 1380 600 0 0 {name=lbRVBP13 lab=VSS}
T {five units to the foot} 1460 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 600 0 0 {name=RVBP2 W=0.35 L=6.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 570 0 0 {name=lbRVBP21 lab=VBP1}
C {lab_pin.sym} 2100 630 0 0 {name=lbRVBP22 lab=VBP2}
C {lab_pin.sym} 2080 600 0 0 {name=lbRVBP23 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2800 600 0 0 {name=RVBP3 W=0.35 L=6.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 570 0 0 {name=lbRVBP31 lab=VBP2}
C {lab_pin.sym} 2800 630 0 0 {name=lbRVBP32 lab=VBP3}
C {lab_pin.sym} 2780 600 0 0 {name=lbRVBP33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 750 0 0 {name=RVBP4 W=0.35 L=6.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 720 0 0 {name=lbRVBP41 lab=VBP3}
C {lab_pin.sym} 0 780 0 0 {name=lbRVBP42 lab=VBP4}
C {lab_pin.sym} -20 750 0 0 {name=lbRVBP43 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 750 0 0 {name=RVBP5 W=0.35 L=6.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 720 0 0 {name=lbRVBP51 lab=VBP4}
C {lab_pin.sym} 700 780 0 0 {name=lbRVBP52 lab=VBPF}
C {lab_pin.sym} 680 750 0 0 {name=lbRVBP53 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2100 750 0 0 {name=MSBP W=2 L=0.15 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2120 720 0 0 {name=lbMSBP1 lab=VBPF}
C {lab_pin.sym} 2080 750 0 0 {name=lbMSBP2 lab=EN}
C {lab_pin.sym} 2120 780 0 0 {name=lbMSBP3 lab=VSS}
C {lab_pin.sym} 2120 750 0 0 {name=lbMSBP4 lab=VSS}
T {off in power-down, so VBP rises to VDD} 2160 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1400 1050 0 0 {name=RVBN1 W=0.35 L=6.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1400 1020 0 0 {name=lbRVBN11 lab=VBNF}
C {lab_pin.sym} 1400 1080 0 0 {name=lbRVBN12 lab=VBN1}
C {lab_pin.sym} 1380 1050 0 0 {name=lbRVBN13 lab=VSS}
T {five units from the head} 1460 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2100 1050 0 0 {name=RVBN2 W=0.35 L=6.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2100 1020 0 0 {name=lbRVBN21 lab=VBN1}
C {lab_pin.sym} 2100 1080 0 0 {name=lbRVBN22 lab=VBN2}
C {lab_pin.sym} 2080 1050 0 0 {name=lbRVBN23 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 2800 1050 0 0 {name=RVBN3 W=0.35 L=6.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2800 1020 0 0 {name=lbRVBN31 lab=VBN2}
C {lab_pin.sym} 2800 1080 0 0 {name=lbRVBN32 lab=VBN3}
C {lab_pin.sym} 2780 1050 0 0 {name=lbRVBN33 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 1350 0 0 {name=RVBN4 W=0.35 L=6.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1320 0 0 {name=lbRVBN41 lab=VBN3}
C {lab_pin.sym} 0 1380 0 0 {name=lbRVBN42 lab=VBN4}
C {lab_pin.sym} -20 1350 0 0 {name=lbRVBN43 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 700 1350 0 0 {name=RVBN5 W=0.35 L=6.5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 700 1320 0 0 {name=lbRVBN51 lab=VBN4}
C {lab_pin.sym} 700 1380 0 0 {name=lbRVBN52 lab=VBN}
C {lab_pin.sym} 680 1350 0 0 {name=lbRVBN53 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 3500 1050 0 0 {name=MPBN W=8 L=0.5 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 3520 1020 0 0 {name=lbMPBN1 lab=VDD}
C {lab_pin.sym} 3480 1050 0 0 {name=lbMPBN2 lab=ENB}
C {lab_pin.sym} 3520 1080 0 0 {name=lbMPBN3 lab=VBNF}
C {lab_pin.sym} 3520 1050 0 0 {name=lbMPBN4 lab=VDD}
T {off in power-down, so VBN falls to VSS. L 0.5: the 0.15 um bin leaked 68 nA at ff, 70 C} 3560 990 0 0 0.2 0.2 {}
