* Intaq qvco held on driven tanks, for the fit of the real-number model
* The deck that includes this file adds the drive sources on IP, IN, QP and QN
* (floating common modes CMI and CMQ), VTUNE, EN and the code levels.

* SUPPLIES AND BIAS
* The bias reference runs from its own bench supply, as in the surroundings.
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vdet_en det_en 0 0
xibias ibias vdd vddb 0 ibias_source
xbias vdd 0 ibias en taili tailq vbn vbp nb vmid bias

* CORE AND ITS TANK LOADS
* Every load of the running core stays on the tanks: both bank and varactor
* pairs inside qvco, the well junctions, the detector (off, as after READY)
* and a mixer switch pair on each output. The inductors are left out.
xqvco vdd 0 ip in qp qn taili tailq vbn vbp vtune code0 code1 code2 en
+ bnip bnin bpip bpin bnqp bnqn bpqp bpqn vmid qvco
xwells vdd 0 vtune bnip bnin bpip bpin bnqp bnqn bpqp bpqn qvco_wells
xdetector vdd 0 ip in qp qn det_en nb hold repl detector
vmix vm 0 0.2
xmip ip vm 0 mixer_pair
xmin in vm 0 mixer_pair
xmqp qp vm 0 mixer_pair
xmqn qn vm 0 mixer_pair

* INTEGRATION
* As in the running-core testbenches, trapezoidal integration with KLU at a
* 10 ps step.
.option method=trap klu
