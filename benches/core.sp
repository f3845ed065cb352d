Intaq drawn core alone at mid code

* The qvco cell with its tank inductors, its well junctions, tails from a kit
* mirror, body bias from kit resistors and a mixer switch pair on each output.
* Code 4 (CODE2 high), VTUNE 0.85 V, kicked toward the wanted sense.
.include benches/surroundings.spice
.include spice/intaq.spice

vdd vdd 0 {vdd}
vtune vtune_src 0 0.85
rtune vtune_src vtune 10k
vcode2 code2 0 {vdd}
vcode0 code0 0 0
vcode1 code1 0 0

* TAIL MIRROR
* 50 uA into a 15/0.5 diode, 1:32.3 as in the bias cell.
iref vdd nref 50u
xmref nref nref 0 0 sky130_fd_pr__nfet_01v8 w=15 l=0.5 nf=3 ad=2.9 as=2.9 pd=21.16 ps=21.16
xmti taili nref 0 0 sky130_fd_pr__nfet_01v8 w=485 l=0.5 nf=97 ad=69.6 as=71.05 pd=507.84 ps=518.42
xmtq tailq nref 0 0 sky130_fd_pr__nfet_01v8 w=485 l=0.5 nf=97 ad=69.6 as=71.05 pd=507.84 ps=518.42

* BODY BIAS
* 40 uA through 7.3k res_high_po, as in the bias cell.
ivbn vdd vbn 40u
xrvbn 0 vbn 0 sky130_fd_pr__res_high_po w=0.35 l=6.5
ivbp vbp 0 40u
xrvbp vbp vdd 0 sky130_fd_pr__res_high_po w=0.35 l=6.5

* BANK OFF LEVEL
* VDD/2 from like resistors, as in the bias cell.
xrmidh vmid vdd 0 sky130_fd_pr__res_high_po w=0.35 l=60
xrmidl 0 vmid 0 sky130_fd_pr__res_high_po w=0.35 l=60

* CORE, WELLS, INDUCTORS AND LOADS
xqvco vdd 0 ip in qp qn taili tailq vbn vbp vtune code0 code1 code2 vdd
+ bnip bnin bpip bpin bnqp bnqn bpqp bpqn vmid qvco
xwells vdd 0 vtune bnip bnin bpip bpin bnqp bnqn bpqp bpqn qvco_wells
rli1 ip li1 2.3
li li1 li2 3n
rli2 li2 in 2.3
rlq1 qp lq1 2.3
lq lq1 lq2 3n
rlq2 lq2 qn 2.3
vmix vm 0 0.2
xmip ip vm 0 mixer_pair
xmin in vm 0 mixer_pair
xmqp qp vm 0 mixer_pair
xmqn qn vm 0 mixer_pair

* KICK
* I rings from 1.0 ns and Q a quarter period later.
ikick_i in ip pulse(0 3m 1.0n 10p 10p 30p 1)
ikick_q qn qp pulse(0 3m 1.1n 10p 10p 30p 1)

* INTEGRATION
* No clock edge reaches the core, so trapezoidal integration with KLU, as in
* the running-core testbenches.
.option method=trap klu

.control
set wr_singlescale
set wr_vecnames
save v(ip) v(in) v(qp) v(qn)
tran 5p 30n 15n 10p
wrdata core.txt v(ip) v(in) v(qp) v(qn)
.endc
.end
