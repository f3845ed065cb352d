Intaq band coverage over codes and tuning ends

.param vtune=0.2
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
save v(ip) v(in) v(qp) v(qn)

* CODES AND TUNING ENDS
* Each point runs twice, as in the quadrature testbench: a wanted-sense run
* read over its last 15 ns for the frequency, and a sense run started about
* 30 degrees off the wrong sense.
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
  foreach tuning 0 1
    if $tuning = 0
      alter vtune dc = 0.2
    else
      alter vtune dc = 1.5
    end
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
    wrdata tune_c{$code}_v{$tuning}.txt v(ip) v(in) v(qp) v(qn)
    destroy all
    alter @ikick_i[pulse] = [ 0 20m 1.0n 10p 10p 30p 1 ]
    alter @ikick_q[pulse] = [ 0 20m $sense_q_at 10p 10p 30p 1 ]
    tran 5p 14n 1n 10p
    wrdata tune_sense_c{$code}_v{$tuning}.txt v(ip) v(in) v(qp) v(qn)
    destroy all
  end
end
.endc
.end
