* Intaq top level

* WELL JUNCTIONS OF THE QVCO CORE
* Magic's extraction makes no well diode, so the wells of the drawn core hang
* here on its ports, with the drawn areas (um2) and perimeters (um) of each
* core. Each p-well to its deep n-well (169.5 um2, 54.6 um) is its 57 fF at
* 1.5 V reverse, because the kit's pw2dn diode stalls the time step when the
* core powers down. The kit has no n-well diode model, so ps2dn stands in for
* the n-wells: the PMOS bodies', the varactors' on VTUNE, and on VDD the deep
* n-well, its ring, the bank inverters' and the pull-ups' wells.
.subckt qvco_wells VDD VSS VTUNE BNIP BNIN BPIP BPIN BNQP BNQN BPQP BPQN
cpwip BNIP VDD 57f
cpwin BNIN VDD 57f
cpwqp BNQP VDD 57f
cpwqn BNQN VDD 57f
xnwip VSS BPIP sky130_fd_pr__model__parasitic__diode_ps2dn area=328.85 perim=73.62
xnwin VSS BPIN sky130_fd_pr__model__parasitic__diode_ps2dn area=328.85 perim=73.62
xnwqp VSS BPQP sky130_fd_pr__model__parasitic__diode_ps2dn area=328.85 perim=73.62
xnwqn VSS BPQN sky130_fd_pr__model__parasitic__diode_ps2dn area=328.85 perim=73.62
xdnwi VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=470.66 perim=102.58
xdnwq VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=470.66 perim=102.58
xnvddi VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=227.9 perim=263.0
xnvddq VSS VDD sky130_fd_pr__model__parasitic__diode_ps2dn area=227.9 perim=263.0
xvarip VSS VTUNE sky130_fd_pr__model__parasitic__diode_ps2dn area=151.9 perim=49.3
xvarin VSS VTUNE sky130_fd_pr__model__parasitic__diode_ps2dn area=151.9 perim=49.3
xvarqp VSS VTUNE sky130_fd_pr__model__parasitic__diode_ps2dn area=151.9 perim=49.3
xvarqn VSS VTUNE sky130_fd_pr__model__parasitic__diode_ps2dn area=151.9 perim=49.3
.ends qvco_wells

* ANALOG CORE WITH THE INPUT GATES
* The sequencer stays outside this level so that the wake-up testbench can run it
* in d_cosim and the power-down testbench as the kit's cell netlists.
.subckt intaq_core VDD VSS IBIAS REF ENABLE CODE0 CODE1 CODE2 VTUNE IP IN QP QN
+ CLK BIAS_EN DET_EN DET

* REF GATE AND COMPARATOR STROBE
* The and2 stops REF in power-down. ENABLE is asynchronous to REF, so the
* clock gate takes its GATE from ENABLE through a delay longer than the and2:
* a rise of ENABLE while REF is high then passes no runt pulse. DET_EN changes
* just after a CLK rise, and its clock gate keeps every STROBE pulse whole.
* The delay is two dlygate4sd1 (about four and2 delays), whose devices are all
* 0.15 um long: the dlygate4sd3's 0.42/0.5 um hvt pfet bin is doubtful at ss.
xrefgate REF ENABLE VSS VSS VDD VDD REFG sky130_fd_sc_hd__and2_1
xendelaya ENABLE VSS VSS VDD VDD ENDLYA sky130_fd_sc_hd__dlygate4sd1_1
xendelayb ENDLYA VSS VSS VDD VDD ENDLY sky130_fd_sc_hd__dlygate4sd1_1
xclkgate REFG ENDLY VSS VSS VDD VDD CLK sky130_fd_sc_hd__dlclkp_1
xstrobe CLK DET_EN VSS VSS VDD VDD STROBE sky130_fd_sc_hd__dlclkp_1

* BLOCKS
xbias VDD VSS IBIAS BIAS_EN TAILI TAILQ VBN VBP NB VMID bias
xqvco VDD VSS IP IN QP QN TAILI TAILQ VBN VBP VTUNE CODE0 CODE1 CODE2 BIAS_EN
+ BNIP BNIN BPIP BPIN BNQP BNQN BPQP BPQN VMID qvco
xwells VDD VSS VTUNE BNIP BNIN BPIP BPIN BNQP BNQN BPQP BPQN qvco_wells
xdetector VDD VSS IP IN QP QN DET_EN NB HOLD REPL detector
xcomparator VDD VSS HOLD REPL STROBE DET_EN DET comparator

* Tank inductors, 3.0 nH with Q 10 at 2.44 GHz. The series loss is split over
* both legs to keep the tank symmetric.
rli1 IP li1 2.3
li li1 li2 3n
rli2 li2 IN 2.3
rlq1 QP lq1 2.3
lq lq1 lq2 3n
rlq2 lq2 QN 2.3
.ends intaq_core

* WHOLE IP
* The sequencer subcircuit comes from the synthesised netlist.
.subckt intaq VDD VSS IBIAS REF ENABLE RST_N CODE0 CODE1 CODE2 VTUNE IP IN QP QN
+ READY TIMEOUT
xcore VDD VSS IBIAS REF ENABLE CODE0 CODE1 CODE2 VTUNE IP IN QP QN CLK BIAS_EN DET_EN DET
+ intaq_core
xsequencer CLK ENABLE RST_N DET BIAS_EN DET_EN READY TIMEOUT VDD VSS sequencer
.ends intaq
