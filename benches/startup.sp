* Intaq start-up margins of one core at code 7

.include benches/surroundings.spice
* The qvco cell's netlist brings its lc_pair and cap_bank, which this bench
* uses without the qvco itself.
.include build/xschem/qvco.spice
.include spice/intaq.spice

* Coupling branch sizes, as in the qvco cell, with Rs as two resistors in parallel
.param rs_w=5.73 rs_l=7.9 cc_side=20

* SUPPLIES AND SURROUNDINGS
* The Q outputs of the surroundings are held at mid-rail because this bench has
* a single core.
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
ven en 0 {vdd}
vqmid qmid 0 {vdd/2}
vtune vtune_src 0 0.85
xsur vdd vddb 0 ibias vtune vtune_src p n qmid qmid ref enable rst_n code0 code1 code2
+ 0 0 0 0 0 0 surroundings

* CORE UNDER TEST
xbias vdd 0 ibias en tail tailload vbn vbp nb vmid bias
xpair vdd 0 p n tail bnp bnn bpp bpn lc_pair
xbank vdd 0 p n vtune code0 code1 code2 vmid cap_bank
rl1 p l1 2.3
l1 l1 l2 3n
rl2 l2 n 2.3
xrbnp bnp vbn 0 sky130_fd_pr__res_high_po w=0.35 l=19
xrbnn bnn vbn 0 sky130_fd_pr__res_high_po w=0.35 l=19
xrbpp bpp vbp 0 sky130_fd_pr__res_high_po w=0.35 l=19
xrbpn bpn vbp 0 sky130_fd_pr__res_high_po w=0.35 l=19

* COUPLING BRANCHES AS TANK LOADS
* The outputs drive the bodies of a second biased core as in the qvco cell. That
* core does not couple back, so the admittance seen at p, n holds only tank loss.
xccnp p knp sky130_fd_pr__cap_mim_m3_1 w={cc_side} l={cc_side}
xrsnpa knp lbnp 0 sky130_fd_pr__res_high_po w={rs_w} l={rs_l}
xrsnpb knp lbnp 0 sky130_fd_pr__res_high_po w={rs_w} l={rs_l}
xccpp p kpp sky130_fd_pr__cap_mim_m3_1 w={cc_side} l={cc_side}
xrsppa kpp lbpp 0 sky130_fd_pr__res_high_po w={rs_w} l={rs_l}
xrsppb kpp lbpp 0 sky130_fd_pr__res_high_po w={rs_w} l={rs_l}
xccnn n knn sky130_fd_pr__cap_mim_m3_1 w={cc_side} l={cc_side}
xrsnna knn lbnn 0 sky130_fd_pr__res_high_po w={rs_w} l={rs_l}
xrsnnb knn lbnn 0 sky130_fd_pr__res_high_po w={rs_w} l={rs_l}
xccpn n kpn sky130_fd_pr__cap_mim_m3_1 w={cc_side} l={cc_side}
xrspna kpn lbpn 0 sky130_fd_pr__res_high_po w={rs_w} l={rs_l}
xrspnb kpn lbpn 0 sky130_fd_pr__res_high_po w={rs_w} l={rs_l}
xload vdd 0 lp ln tailload lbnp lbnn lbpp lbpn lc_pair
rll1 lp ll1 2.3
lload ll1 ll2 3n
rll2 ll2 ln 2.3
xrlbnp lbnp vbn 0 sky130_fd_pr__res_high_po w=0.35 l=19
xrlbnn lbnn vbn 0 sky130_fd_pr__res_high_po w=0.35 l=19
xrlbpp lbpp vbp 0 sky130_fd_pr__res_high_po w=0.35 l=19
xrlbpn lbpn vbp 0 sky130_fd_pr__res_high_po w=0.35 l=19

* WELLS OF BOTH CORES
xwells vdd 0 vtune bnp bnn bpp bpn lbnp lbnn lbpp lbpn qvco_wells

* TEST CURRENT
* Differential 1 A AC drive, so v(p) - v(n) is the differential impedance.
iac n p dc 0 ac 1

.control
op
if length(v(tail)) = 0
  echo "startup: operating point failed"
  quit 1
end
let vds_tail = @m.xbias.xmtli.msky130_fd_pr__nfet_01v8[vds]
let vdsat_tail = @m.xbias.xmtli.msky130_fd_pr__nfet_01v8[vdsat]
let gm_n = (@m.xpair.xmn1.msky130_fd_pr__nfet_01v8[gm] + @m.xpair.xmn2.msky130_fd_pr__nfet_01v8[gm]) / 2
let gm_p = (@m.xpair.xmp1.msky130_fd_pr__pfet_01v8[gm] + @m.xpair.xmp2.msky130_fd_pr__pfet_01v8[gm]) / 2
let tail_margin = vds_tail - vdsat_tail
let gm_sum = gm_n + gm_p
let body_n = v(vbn)
let body_p = v(vdd) - v(vbp)

* Tank loss from the pair's differential admittance with its own -(gm_n + gm_p)/2
* added back, taken where the susceptance crosses zero.
ac lin 801 1.8g 3.2g
let ydiff = 1 / (v(p) - v(n))
let ysus = imag(ydiff)
let ycond = real(ydiff)
meas ac f_res when ysus=0
meas ac g_res find ycond at=f_res
if length(f_res) = 0 or length(g_res) = 0
  echo "startup: resonance not found"
  quit 1
end
let g_tank = g_res + op1.gm_sum / 2
if g_tank <= 0
  echo "startup: tank conductance not positive"
  quit 1
end
let rp = 1 / g_tank
let loop = op1.gm_sum * rp / 2
let tail_margin = op1.tail_margin
let body_n = op1.body_n
let body_p = op1.body_p
let gm_n_ms = op1.gm_n * 1000
let gm_p_ms = op1.gm_p * 1000
let f_res_ghz = f_res / 1e9

echo "f_res_ghz = $&f_res_ghz"
echo "tail_margin_v = $&tail_margin"
echo "body_bias_n_v = $&body_n"
echo "body_bias_p_v = $&body_p"
echo "gm_n_ms = $&gm_n_ms"
echo "gm_p_ms = $&gm_p_ms"
echo "rp_ohm = $&rp"
echo "loop_gain = $&loop"
quit 0
.endc

.end
