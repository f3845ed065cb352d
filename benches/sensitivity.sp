Intaq quadrature sensitivity to capacitance on one tank node

.param vtune=0.85
.param kick=3m
.param kick_i_at=1.0n
.param kick_q_at=1.1n
.include benches/surroundings.spice
.include spice/intaq.spice
.include benches/running_core.spice

* Added capacitance on one tank node and on one body node, near zero for the
* base runs
cadded ip 0 1e-18
cbody xcore.bnip 0 1e-18

.control
set wr_singlescale
set wr_vecnames
let supply = @vdd[dc]
set level = $&supply
save v(ip) v(in) v(qp) v(qn)

* CODES 0, 4 AND 7, BASE AND 2 FF ADDED TO IP OR TO THE BODY BNIP
foreach code 0 4 7
  let bit0 = $code % 2
  let bit1 = floor($code / 2) % 2
  let bit2 = floor($code / 4)
  let level0 = $level * (1 - bit0)
  let level1 = $level * (1 - bit1)
  let level2 = $level * (1 - bit2)
  alter vc0 dc = $&level0
  alter vc1 dc = $&level1
  alter vc2 dc = $&level2
  alter cadded = 1e-18
  tran 5p 30n 15n 10p
  wrdata base_c{$code}.txt v(ip) v(in) v(qp) v(qn)
  destroy all
  alter cadded = 2e-15
  tran 5p 30n 15n 10p
  wrdata added_c{$code}.txt v(ip) v(in) v(qp) v(qn)
  destroy all
  alter cadded = 1e-18
  alter cbody = 2e-15
  tran 5p 30n 15n 10p
  wrdata body_c{$code}.txt v(ip) v(in) v(qp) v(qn)
  destroy all
  alter cbody = 1e-18
end
.endc
.end
