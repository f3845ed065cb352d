Intaq wake-up with the sequencer running as RTL

.include benches/surroundings.spice
.include spice/intaq.spice
.include benches/sequencer_cosim.spice

* SUPPLIES AND SURROUNDINGS
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vtune vtune_src 0 0.85
xsur vdd vddb 0 ibias_source vtune vtune_src ip in qp qn ref enable rst_n code0 code1 code2
+ ref_b enable_b rst_n_b code0_b code1_b code2_b surroundings

* LOGIC INPUTS
* The drivers invert. REF rises at 10 ns + k 31.25 ns and falls 15.6 ns later.
* Wake-ups: normal with ENABLE rising while REF is high (1 ns after a rising
* edge), again after 1 us of power-down with ENABLE rising while REF is low
* (1 ns after a falling edge), with IBIAS opened, with the tanks damped.
* The second wake-up and the one with IBIAS open run at code 0, the others at
* code 7, so that every bank switch wakes once off and once on. The code falls
* early in the first power-down, so that the off switch nodes have reached
* VDD by the second wake-up, and rises again while IBIAS is open.
* A high time of 15.425 ns stalls ngspice at the second rising edge, so
* 15.4 ns is used.
vref ref_b 0 pulse({vdd} 0 10n 0.2n 0.2n 15.4n 31.25n)
venable enable_b 0 pwl(0 {vdd} 42.25n {vdd} 42.45n 0 450n 0 450.2n {vdd}
+ 1495.35n {vdd} 1495.55n 0 1830n 0 1830.2n {vdd}
+ 1854.75n {vdd} 1854.95n 0 4075n 0 4075.2n {vdd}
+ 4104.75n {vdd} 4104.95n 0)
vrst rst_n_b 0 0
vc0 code0_b 0 pwl(0 0 460n 0 460.2n {vdd} 3000n {vdd} 3000.2n 0)
vc1 code1_b 0 pwl(0 0 460n 0 460.2n {vdd} 3000n {vdd} 3000.2n 0)
vc2 code2_b 0 pwl(0 0 460n 0 460.2n {vdd} 3000n {vdd} 3000.2n 0)

* BENCH SWITCHES
* IBIAS is opened for the third wake-up and the tanks are damped by 30 Ohm for
* the fourth, so that neither core can start.
vbias_on bias_on 0 pwl(0 1 1840n 1 1840.2n 0 4085n 0 4085.2n 1)
vdamp_on damp_on 0 pwl(0 0 4085n 0 4085.2n 1)
sibias ibias_source ibias bias_on 0 bench_switch
sdamp_i ip in damp_on 0 damp_switch
sdamp_q qp qn damp_on 0 damp_switch
.model bench_switch sw vt=0.5 vh=0.1 ron=1 roff=1e12
.model damp_switch sw vt=0.5 vh=0.1 ron=30 roff=1e12

* START-UP NOISE
* Seeded PWL current into each tank for 200 ns after BIAS_EN in the first two
* wake-ups, built by the Makefile from the tank noise density at tt.
.include build/bench/wake_noise.spice
xnoise_i ip in noise_i
xnoise_q qp qn noise_q

* INTEGRATION
* Trapezoidal integration reads the phase as well as Gear at half the step
* count. ngspice cuts trtol from 7 to 1 when XSPICE devices such as the
* co-simulated sequencer are present, which more than doubles the run time at
* ff, so the control section sets it back to 7, as in the quad testbench.
.option method=trap klu

* IP AND SEQUENCER
xcore vdd 0 ibias ref enable code0 code1 code2 vtune ip in qp qn clk bias_en det_en det intaq_core
xsequencer clk enable rst_n det bias_en det_en ready timeout vdd 0 sequencer_cosim

.control
set wr_singlescale
set wr_vecnames
* Six digits would give time steps of 10 ps past 1 us.
set numdgt=12
set xtrtol=7

* JUNCTION NODES, TAILS AND BODY-BIAS CURRENTS
set nodes = ( v(ip) v(in) v(qp) v(qn) v(vdd) v(xcore.taili) v(xcore.tailq) )
set nodes = ( $nodes v(xcore.bnip) v(xcore.bnin) v(xcore.bpip) v(xcore.bpin) )
set nodes = ( $nodes v(xcore.bnqp) v(xcore.bnqn) v(xcore.bpqp) v(xcore.bpqn) )
set currents = ( @m.xcore.xbias.xmtli.msky130_fd_pr__nfet_01v8[id] @m.xcore.xbias.xmtlq.msky130_fd_pr__nfet_01v8[id] )
set currents = ( $currents @m.xcore.xbias.xmpbn.msky130_fd_pr__pfet_01v8[id] @r.xcore.xbias.xrvbn.rbody[i] )
set currents = ( $currents @m.xcore.xbias.xmsbp.msky130_fd_pr__nfet_01v8[id] @r.xcore.xbias.xrvbp.rbody[i] )

* DEVICE NODES
* The other nets on a MOS terminal of qvco and bias, for the device voltages
* over every piece. The device voltage script reads the terminals from the
* simulated netlist and fails on any net missing here. The bank's nets are
* named xbanki_a0 in the extracted core and xbanki.a0 in the schematic, so
* both are saved, ngspice drops the one that does not exist, and the raw file
* holds what was saved.
set devices = ( v(vtune) v(code0) v(code1) v(code2) v(ibias) v(xcore.vbn) v(xcore.vbp) v(xcore.nb) v(xcore.vmid) )
set devices = ( $devices v(xcore.xbias.enb) v(xcore.xbias.nx) v(xcore.xbias.tg) v(xcore.xbias.midf) v(xcore.xbias.vbpf) v(xcore.xbias.vbnf) )
set devices = ( $devices v(xcore.xqvco.xbanki_a0) v(xcore.xqvco.xbanki_b0) v(xcore.xqvco.xbanki_codeb0) )
set devices = ( $devices v(xcore.xqvco.xbanki_a1) v(xcore.xqvco.xbanki_b1) v(xcore.xqvco.xbanki_codeb1) )
set devices = ( $devices v(xcore.xqvco.xbanki_a2) v(xcore.xqvco.xbanki_b2) v(xcore.xqvco.xbanki_codeb2) )
set devices = ( $devices v(xcore.xqvco.xbankq_a0) v(xcore.xqvco.xbankq_b0) v(xcore.xqvco.xbankq_codeb0) )
set devices = ( $devices v(xcore.xqvco.xbankq_a1) v(xcore.xqvco.xbankq_b1) v(xcore.xqvco.xbankq_codeb1) )
set devices = ( $devices v(xcore.xqvco.xbankq_a2) v(xcore.xqvco.xbankq_b2) v(xcore.xqvco.xbankq_codeb2) )
set devices = ( $devices v(xcore.xqvco.xbanki.a0) v(xcore.xqvco.xbanki.b0) v(xcore.xqvco.xbanki.codeb0) )
set devices = ( $devices v(xcore.xqvco.xbanki.a1) v(xcore.xqvco.xbanki.b1) v(xcore.xqvco.xbanki.codeb1) )
set devices = ( $devices v(xcore.xqvco.xbanki.a2) v(xcore.xqvco.xbanki.b2) v(xcore.xqvco.xbanki.codeb2) )
set devices = ( $devices v(xcore.xqvco.xbankq.a0) v(xcore.xqvco.xbankq.b0) v(xcore.xqvco.xbankq.codeb0) )
set devices = ( $devices v(xcore.xqvco.xbankq.a1) v(xcore.xqvco.xbankq.b1) v(xcore.xqvco.xbankq.codeb1) )
set devices = ( $devices v(xcore.xqvco.xbankq.a2) v(xcore.xqvco.xbankq.b2) v(xcore.xqvco.xbankq.codeb2) )
set filetype = binary

save $nodes $currents $devices v(enable) v(ready) v(timeout) i(vdd) v(bias_en) v(det_en) v(det)
tran 1n 6330n
let half = @vdd[dc] / 2

* RUNNING SUPPLY CURRENT
* From 20 ns after the first READY to the end of the first wake-up.
* A failed meas keeps the old value, so ready_at starts out of range.
let ready_at = -1
meas tran ready_at when v(ready)=$&half rise=1
if ready_at > 0 and ready_at < 430n
  let from = ready_at + 20n
  meas tran idd_run avg i(vdd) from=$&from to=445n
  let idd_run_ma = -1e3 * idd_run
  echo "idd_run_ma = $&idd_run_ma"
end

wrdata wake.txt $nodes $currents v(enable) v(ready) v(timeout) v(bias_en) v(det_en) v(det) i(vdd)
write wake_devices.raw
.endc
.end
