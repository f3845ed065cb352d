Intaq detector and comparator on the running core, code 7

.include benches/surroundings.spice
.include spice/intaq.spice
.param rdamp=1e9

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vtune_src vtune_src 0 0.85

* ENABLE, BIAS_EN and DET_EN rise at 5 ns (sources inverted)
ven enable_b 0 pulse({vdd} 0 5n 0.2n 0.2n 1 2)
vrst rst_n_b 0 0
* A high time of 15.425 ns stalls ngspice at the second rising edge, so
* 15.4 ns is used.
vref ref_b 0 pulse({vdd} 0 10n 0.2n 0.2n 15.4n 31.25n)
vcode code_b 0 0
xdbias enable_b bias_en vddb 0 input_driver
xddet enable_b det_en vddb 0 input_driver

xsur vdd vddb 0 ibias vtune vtune_src ip in qp qn ref enable rst_n code0 code1 code2
+ ref_b enable_b rst_n_b code_b code_b code_b surroundings
xcore vdd 0 ibias ref enable code0 code1 code2 vtune ip in qp qn clk bias_en det_en det
+ intaq_core

* Seeded kick, I then Q a quarter period later
ikicki ip in pulse(0 100u 40n 0.1n 0.1n 0.5n 1)
ikickq qp qn pulse(0 100u 40.1n 0.1n 0.1n 0.5n 1)

* Damping for the idle run, open in the first run
rdampi ip in {rdamp}
rdampq qp qn {rdamp}

* INTEGRATION
* Trapezoidal at a 10 ps step, as in the quad testbench. The idle run has
* nothing at the carrier and takes 50 ps.
.option method=trap klu

.control
save v(vdd) v(det) v(xcore.hold) v(xcore.repl)
+ @m.xcore.xdetector.xmsh.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xdetector.xmsh.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcore.xdetector.xmsr.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xdetector.xmsr.msky130_fd_pr__nfet_01v8[vdsat]

* RUNNING CORE
tran 10p 500n
let half = v(vdd)[0]/2
let tend = time[length(time)-1]

* A failed measure keeps its old value, so every result starts from a sentinel.
let detmin = -1
meas tran detmin min v(det) from=405n to=500n
if detmin > -1 & tend > 499n
  if detmin > half
    let decision_running = 1
  else
    let decision_running = 0
  end
  echo "decision_running = $&decision_running"
end

let hold_v = -1
let repl_v = -1
meas tran hold_v avg v(xcore.hold) from=468.75n to=500n
meas tran repl_v avg v(xcore.repl) from=468.75n to=500n
if hold_v > -1 & tend > 499n
  echo "hold_v = $&hold_v"
end
if repl_v > -1 & tend > 499n
  echo "repl_v = $&repl_v"
end

let hold_vds = -1
let hold_vdsat = -1
let repl_vds = -1
let repl_vdsat = -1
meas tran hold_vds find @m.xcore.xdetector.xmsh.msky130_fd_pr__nfet_01v8[vds] at=495n
meas tran hold_vdsat find @m.xcore.xdetector.xmsh.msky130_fd_pr__nfet_01v8[vdsat] at=495n
meas tran repl_vds find @m.xcore.xdetector.xmsr.msky130_fd_pr__nfet_01v8[vds] at=495n
meas tran repl_vdsat find @m.xcore.xdetector.xmsr.msky130_fd_pr__nfet_01v8[vdsat] at=495n
if tend > 499n & hold_vds > -1 & hold_vdsat > -1 & repl_vds > -1 & repl_vdsat > -1
  let sink_margin_v = min(hold_vds - hold_vdsat, repl_vds - repl_vdsat)
  echo "sink_margin_v = $&sink_margin_v"
end

* DAMPED TANKS
* 30 Ohm across each tank keeps the core from starting. The first two strobes
* after DET_EN are ignored, as in the sequencer.
alterparam rdamp=30
reset
tran 50p 400n
let half = v(vdd)[0]/2
let tend = time[length(time)-1]
let detmax = -1
meas tran detmax max v(det) from=75n to=400n
if detmax > -1 & tend > 399n
  if detmax > half
    let decision_idle = 1
  else
    let decision_idle = 0
  end
  echo "decision_idle = $&decision_idle"
end
.endc
.end
