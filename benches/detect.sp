Intaq detector and comparator through a wake-up, running and with the tanks damped

.include benches/surroundings.spice
.include spice/intaq.spice
.param rdamp=1e9

vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vtune_src vtune_src 0 0.85

* WAKE-UP
* Every run starts in power-down, so HOLD, REPL and the comparator's tail sit
* at VDD. ENABLE rises 1.2 ns after a REF edge, as in the wake-up testbench,
* and BIAS_EN and DET_EN rise together at the third REF edge after it, where
* the sequencer raises them. The drivers invert.
* A high time of 15.425 ns stalls ngspice at the second rising edge, so
* 15.4 ns is used.
vref ref_b 0 pulse({vdd} 0 10n 0.2n 0.2n 15.4n 31.25n)
ven enable_b 0 pwl(0 {vdd} 42.25n {vdd} 42.45n 0)
ven_blocks blocks_b 0 pwl(0 {vdd} 135.5n {vdd} 135.7n 0)
vrst rst_n_b 0 0
vcode code_b 0 0
xdbias blocks_b bias_en vddb 0 input_driver
xddet blocks_b det_en vddb 0 input_driver

xsur vdd vddb 0 ibias vtune vtune_src ip in qp qn ref enable rst_n code0 code1 code2
+ ref_b enable_b rst_n_b code_b code_b code_b surroundings
xcore vdd 0 ibias ref enable code0 code1 code2 vtune ip in qp qn clk bias_en det_en det
+ intaq_core

* Seeded kick once the tails carry current, I then Q a quarter period later
ikicki ip in pulse(0 100u 175n 0.1n 0.1n 0.5n 1)
ikickq qp qn pulse(0 100u 175.1n 0.1n 0.1n 0.5n 1)

* Damping for the idle run, open in the running run
rdampi ip in {rdamp}
rdampq qp qn {rdamp}

* INTEGRATION
* Trapezoidal at a 10 ps step while the core runs, as in the quad testbench,
* and at steps up to 50 ps in the idle run, which has nothing at the carrier.
* Steps of 20 ps stall ngspice at the second REF edge.
.option method=trap klu

.control
save v(vdd) v(det) v(xcore.strobe) v(xcore.hold) v(xcore.repl)
+ @m.xcore.xdetector.xmsh.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xdetector.xmsh.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcore.xdetector.xmsr.msky130_fd_pr__nfet_01v8[vds] @m.xcore.xdetector.xmsr.msky130_fd_pr__nfet_01v8[vdsat]

* DECISIONS
* DET is read 1 ns before each strobe rises, where the sequencer samples the
* previous strobe's decision. The reads at the first two strobes follow DET_EN
* and are ignored, as in the sequencer, so reads 3 to 12 give the decisions of
* strobes 2 to 11. The margin is HOLD - REPL over the 2 ns before strobe 11.
* A failed measure keeps its old value, so every result starts from a sentinel.
* Run 0 has the core running, run 1 the tanks damped.
foreach run 0 1
  if $run = 1
    alterparam rdamp=30
    reset
    tran 10p 515n 0 50p
  else
    tran 10p 515n
  end
  let half = v(vdd)[0] / 2
  let tend = time[length(time) - 1]
  let reads = 0
  let highs = 0
  let last_highs = 0
  let strobe_at = -1
  let k = 3
  while k <= 12
    meas tran strobe_at when v(xcore.strobe)=$&half rise=$&k
    if strobe_at > 0
      let read_at = strobe_at - 1n
      let det_v = -1
      meas tran det_v find v(det) at=$&read_at
      if det_v > -1
        let reads = reads + 1
        if det_v > half
          let highs = highs + 1
          if k > 9
            let last_highs = last_highs + 1
          end
        end
      end
    end
    let strobe_at = -1
    let k = k + 1
  end

  let margin_from = -1
  let margin_to = -1
  meas tran margin_to when v(xcore.strobe)=$&half rise=11
  let margin_from = margin_to - 2n
  let hold_v = -1
  let repl_v = -1
  meas tran hold_v avg v(xcore.hold) from=$&margin_from to=$&margin_to
  meas tran repl_v avg v(xcore.repl) from=$&margin_from to=$&margin_to

  if reads = 10 & tend > 514n & hold_v > -1 & repl_v > -1
    let margin_mv = 1000 * (hold_v - repl_v)
    if $run = 1
      if highs > 0
        let decision_idle = 1
      else
        let decision_idle = 0
      end
      echo "decision_idle = $&decision_idle"
      echo "idle_high_reads = $&highs"
      echo "margin_idle_mv = $&margin_mv"
      echo "hold_idle_v = $&hold_v"
      echo "repl_idle_v = $&repl_v"
    else
      if last_highs = 3
        let decision_running = 1
      else
        let decision_running = 0
      end
      echo "decision_running = $&decision_running"
      echo "running_high_reads = $&highs"
      echo "margin_running_mv = $&margin_mv"
      echo "hold_running_v = $&hold_v"
      echo "repl_running_v = $&repl_v"
    end
  else
    echo "detect: run $run read $&reads of 10 strobes"
  end

  * SINK HEADROOM
  * Least Vds - Vdsat of the two bleed sinks near the end of the running run
  if $run = 0
    let hold_vds = -1
    let hold_vdsat = -1
    let repl_vds = -1
    let repl_vdsat = -1
    meas tran hold_vds find @m.xcore.xdetector.xmsh.msky130_fd_pr__nfet_01v8[vds] at=495n
    meas tran hold_vdsat find @m.xcore.xdetector.xmsh.msky130_fd_pr__nfet_01v8[vdsat] at=495n
    meas tran repl_vds find @m.xcore.xdetector.xmsr.msky130_fd_pr__nfet_01v8[vds] at=495n
    meas tran repl_vdsat find @m.xcore.xdetector.xmsr.msky130_fd_pr__nfet_01v8[vdsat] at=495n
    if tend > 514n & hold_vds > -1 & hold_vdsat > -1 & repl_vds > -1 & repl_vdsat > -1
      let sink_margin_v = min(hold_vds - hold_vdsat, repl_vds - repl_vdsat)
      echo "sink_margin_v = $&sink_margin_v"
    end
  end
end
.endc
.end
