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
  destroy all
  alter @ikick_i[pulse] = [ 0 20m 1.0n 10p 10p 30p 1 ]
  alter @ikick_q[pulse] = [ 0 20m $sense_q_at 10p 10p 30p 1 ]
  tran 5p 14n 1n 10p
  wrdata quad_sense_c{$code}.txt v(ip) v(in) v(qp) v(qn)
  destroy all
end
.endc
.end
