Intaq quadrature, sense, swing and junction current over the band codes

.param vtune=0.85
.param kick=3m
.param kick_i_at=1.0n
.param kick_q_at=1.1n
.include benches/surroundings.spice
.include spice/intaq.spice
.include benches/running_core.spice

.control
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]
set level = $&supply

* JUNCTION NODES, TAILS AND BODY-BIAS CURRENTS
* Junction conduction is computed afterwards from the node voltages, because an
* extracted core has no named devices to probe.
set nodes = ( v(ip) v(in) v(qp) v(qn) v(vdd) v(xcore.taili) v(xcore.tailq) )
set nodes = ( $nodes v(xcore.bnip) v(xcore.bnin) v(xcore.bpip) v(xcore.bpin) )
set nodes = ( $nodes v(xcore.bnqp) v(xcore.bnqn) v(xcore.bpqp) v(xcore.bpqn) )
set currents = ( @m.xcore.xbias.xmtli.msky130_fd_pr__nfet_01v8[id] @m.xcore.xbias.xmtlq.msky130_fd_pr__nfet_01v8[id] )
set currents = ( $currents @m.xcore.xbias.xmpbn.msky130_fd_pr__pfet_01v8[id] @r.xcore.xbias.xrvbn.rbody[i] )
set currents = ( $currents @m.xcore.xbias.xmsbp.msky130_fd_pr__nfet_01v8[id] @r.xcore.xbias.xrvbp.rbody[i] )
save $nodes $currents

* DEVICE NODES
* Every net on a MOS terminal of qvco and bias, saved at code 0 alone. The
* device voltage script reads the terminals from the simulated netlist and
* fails on any net missing here. The bank's nets are named xbanki_a0 in the
* extracted core and xbanki.a0 in the schematic, so both are saved, ngspice
* drops the one that does not exist, and the raw file holds what was saved.
set devices = ( v(vdd) v(ip) v(in) v(qp) v(qn) v(vtune) v(code0) v(code1) v(code2) v(bias_en) v(ibias) )
set devices = ( $devices v(xcore.taili) v(xcore.tailq) v(xcore.vbn) v(xcore.vbp) v(xcore.nb) v(xcore.vmid) )
set devices = ( $devices v(xcore.bnip) v(xcore.bnin) v(xcore.bpip) v(xcore.bpin) )
set devices = ( $devices v(xcore.bnqp) v(xcore.bnqn) v(xcore.bpqp) v(xcore.bpqn) )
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

* CODES
* Each code runs twice. The wanted-sense run settles for 15 ns and gives the
* quadrature figures. The sense run starts near full swing about 30 degrees off
* the wrong sense (Q leading I by 60 degrees of the wanted run's period, or of
* 0.4 ns where that run died), and the figures take the rate at which its lag
* leaves 270 degrees.
foreach code 0 1 2 3 4 5 6 7
  let bit0 = $code % 2
  let bit1 = floor($code / 2) % 2
  let bit2 = floor($code / 4)
  let level0 = $level * (1 - bit0)
  let level1 = $level * (1 - bit1)
  let level2 = $level * (1 - bit2)
  alter vc0 dc = $&level0
  alter vc1 dc = $&level1
  alter vc2 dc = $&level2
  alter @ikick_i[pulse] = [ 0 3m 1.0n 10p 10p 30p 1 ]
  alter @ikick_q[pulse] = [ 0 3m 1.1n 10p 10p 30p 1 ]
  if $code = 0
    save $devices
  end
  tran 5p 30n 15n 10p
  let idiff = v(ip) - v(in)
  let rise_a = 0
  let rise_b = 0
  meas tran rise_a when idiff=0 rise=10
  meas tran rise_b when idiff=0 rise=30
  let q_at = 1.0n - 0.4n / 6
  if rise_b > rise_a
    let q_at = 1.0n - (rise_b - rise_a) / 120
  end
  set sense_q_at = "$&q_at"
  wrdata quad_c{$code}.txt $nodes $currents
  if $code = 0
    write quad_devices.raw
    delete all
    save $nodes $currents
  end
  destroy all
  alter @ikick_i[pulse] = [ 0 20m 1.0n 10p 10p 30p 1 ]
  alter @ikick_q[pulse] = [ 0 20m $sense_q_at 10p 10p 30p 1 ]
  tran 5p 14n 1n 10p
  wrdata quad_sense_c{$code}.txt v(ip) v(in) v(qp) v(qn)
  destroy all
end
.endc
.end
