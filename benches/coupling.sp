Intaq coupling factor of one core driven from the other, code 7

* One lc_pair with its tail and body bias has its tank nodes held on the running
* waveform (2.22 GHz, 0.30 V on each node about 1.20 V, tt, code 7 from the
* quadrature testbench). Its bodies are driven through the coupling branches
* from the other core's outputs, a quarter period behind. The current that the
* pair returns to the tank sources is read with and without that drive.
.param freq=2.2235g amp=0.3015 vcm=1.205
.param rs_w=5.73 rs_l=7.9 cc_side=20
.include benches/surroundings.spice
.include build/xschem/qvco.spice
.include spice/intaq.spice

* SUPPLIES AND BIAS
vdd vdd 0 {vdd}
ven en 0 {vdd}
xibias ibias vdd vdd 0 ibias_source
xbias vdd 0 ibias en tail tailq vbn vbp nb vmid bias
rtailq tailq vdd 1k

* TANK HELD ON ITS WAVEFORM
vp p 0 sin({vcm} {amp} {freq} 0 0 0)
vn n 0 sin({vcm} {amp} {freq} 0 0 180)
xpair vdd 0 p n tail bnp bnn bpp bpn lc_pair
xwells vdd 0 vdd bnp bnn bpp bpn vbn vbn vbp vbp qvco_wells

* DRIVE FROM THE OTHER CORE
* QP drives the P-side bodies and QN the N-side ones, Q lagging I by 90 degrees.
* The amplitude scale is set to 0 for the reference run.
.param drive=1
vdp dp 0 sin({vcm} {drive*amp} {freq} 0 0 -90)
vdn dn 0 sin({vcm} {drive*amp} {freq} 0 0 90)
xccnp knp dp sky130_fd_pr__cap_mim_m3_1 w={cc_side} l={cc_side}
xrsnpa bnp knp 0 sky130_fd_pr__res_high_po w={rs_w} l={rs_l}
xrsnpb bnp knp 0 sky130_fd_pr__res_high_po w={rs_w} l={rs_l}
xccpp kpp dp sky130_fd_pr__cap_mim_m3_1 w={cc_side} l={cc_side}
xrsppa bpp kpp 0 sky130_fd_pr__res_high_po w={rs_w} l={rs_l}
xrsppb bpp kpp 0 sky130_fd_pr__res_high_po w={rs_w} l={rs_l}
xccnn knn dn sky130_fd_pr__cap_mim_m3_1 w={cc_side} l={cc_side}
xrsnna bnn knn 0 sky130_fd_pr__res_high_po w={rs_w} l={rs_l}
xrsnnb bnn knn 0 sky130_fd_pr__res_high_po w={rs_w} l={rs_l}
xccpn kpn dn sky130_fd_pr__cap_mim_m3_1 w={cc_side} l={cc_side}
xrspna bpn kpn 0 sky130_fd_pr__res_high_po w={rs_w} l={rs_l}
xrspnb bpn kpn 0 sky130_fd_pr__res_high_po w={rs_w} l={rs_l}
xrbnp bnp vbn 0 sky130_fd_pr__res_high_po w=0.35 l=19
xrbnn bnn vbn 0 sky130_fd_pr__res_high_po w=0.35 l=19
xrbpp bpp vbp 0 sky130_fd_pr__res_high_po w=0.35 l=19
xrbpn bpn vbp 0 sky130_fd_pr__res_high_po w=0.35 l=19

.control
set wr_singlescale
set wr_vecnames
save i(vp) i(vn) v(p) v(n) v(dp) v(dn)

* The bodies settle through Rb in about 20 ns, so 150 ns run and the last
* 20 cycles are read.
tran 5p 150n 140n 5p
wrdata coupling_drive.txt i(vp) i(vn) v(p) v(n) v(dp) v(dn)
destroy all
alterparam drive=0
reset
tran 5p 150n 140n 5p
wrdata coupling_reference.txt i(vp) i(vn) v(p) v(n) v(dp) v(dn)
.endc
.end
