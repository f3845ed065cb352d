Intaq wake-up from a start in the wrong sense and from a second noise seed

.include benches/surroundings.spice
.include spice/intaq.spice
.include benches/sequencer_cosim.spice

* SUPPLIES AND SURROUNDINGS
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
vtune vtune_src 0 0.85
xsur vdd vddb 0 ibias vtune vtune_src ip in qp qn ref enable rst_n code0 code1 code2
+ ref_b enable_b rst_n_b code0_b code1_b code2_b surroundings

* LOGIC INPUTS
* The drivers invert. REF rises at 10 ns + k 31.25 ns. Three wake-ups at code
* 7: a kicked one that finds where the loop gain passes 1, a driven one that
* starts in the wrong sense, exactly 16 REF periods later so that its BIAS_EN
* comes at the same point of its ramp, and one from a second noise seed with
* ENABLE rising 1 ns after a REF rising edge.
vref ref_b 0 pulse({vdd} 0 10n 0.2n 0.2n 15.4n 31.25n)
venable enable_b 0 pwl(0 {vdd} 26.85n {vdd} 27.05n 0 320n 0 320.2n {vdd}
+ 526.85n {vdd} 527.05n 0 820n 0 820.2n {vdd}
+ 1010.75n {vdd} 1010.95n 0)
vrst rst_n_b 0 0
vc0 code0_b 0 0
vc1 code1_b 0 0
vc2 code2_b 0 0

* KICK TRAIN OF THE FIRST WAKE-UP
* 0.3 mA for 30 ps into the I tank every 4 ns through the tail ramp. The
* ringing after a kick decays while the loop gain is below 1 and grows once it
* is above, so the first kick whose ringing grows marks the loop gain passing 1.
* Each kick moves the running I swing by about 1%, so the kicks that come after
* the start barely move the phase at READY.
ikick in ip pulse(0 0.3m 100n 10p 10p 30p 4n)

* WRONG-MODE DRIVE OF THE SECOND WAKE-UP
* Currents into both tanks at the tank frequency with Q leading I by a quarter
* period, from BIAS_EN until the loop gain has passed 1. Q starts a quarter
* period early, so every source starts at zero. Each drive is stopped by a
* second source of opposite sign that starts at one of its rising zero
* crossings. All four are set while the run is paused after the kick train.
idrive_i in ip sin(0 0 2g 0 0 0)
istop_i in ip sin(0 0 2g 0 0 0)
idrive_q qn qp sin(0 0 2g 0 0 0)
istop_q qn qp sin(0 0 2g 0 0 0)

* START-UP NOISE
* Seeded PWL current into each tank for 200 ns around each BIAS_EN, from a
* seed other than the wake-up testbench's, built by the Makefile.
.include build/bench/wake_sense_noise.spice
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
* Six digits would give time steps of 1 ps past 100 ns.
set numdgt=12
set xtrtol=7
save v(ip) v(in) v(qp) v(qn) v(enable) v(ready) v(timeout) v(bias_en)

* KICKED WAKE-UP: WHERE THE LOOP GAIN PASSES 1
* The run pauses after the last kick's ringing has been read, and one
* transient serves all three wake-ups, because the co-simulated sequencer
* does not restart for a second one. The pause must be deleted before the run
* resumes, or it stops again at once.
stop when time > 245e-9
tran 1n 1300n
let idiff = v(ip) - v(in)
let half = @vdd[dc] / 2
let bias_at = 0
meas tran bias_at when v(bias_en)=$&half rise=1
let unity_at = 0
let kick_at = 100n
while kick_at < 240n
  let early_from = kick_at + 0.8n
  let early_to = kick_at + 1.6n
  let late_from = kick_at + 2.8n
  let late_to = kick_at + 3.6n
  meas tran early max idiff from=$&early_from to=$&early_to
  meas tran late max idiff from=$&late_from to=$&late_to
  if kick_at > bias_at & late > early & unity_at = 0
    let unity_at = kick_at
  end
  let kick_at = kick_at + 4n
end
if unity_at = 0
  echo "wake_sense: the loop gain did not pass 1 during the kick train"
  quit 1
end
let ring_from = unity_at + 0.2n
let ring_a = 0
let ring_b = 0
meas tran ring_a when idiff=0 rise=1 td=$&ring_from
meas tran ring_b when idiff=0 rise=4 td=$&ring_from
let frequency = 3 / (ring_b - ring_a)
let period = 1 / frequency
echo "unity_gain_ns = $&unity_at"
echo "drive_freq_ghz = $&frequency"

* DRIVEN WAKE-UP, 500 NS LATER
let shift = 500n
let i_start = bias_at + shift
let q_start = i_start - period / 4
let i_stop = i_start + period * ceil((unity_at + shift + 4n - i_start) / period)
let q_stop = i_stop - period / 4
set f_value = "$&frequency"
set i_start_value = "$&i_start"
set q_start_value = "$&q_start"
set i_stop_value = "$&i_stop"
set q_stop_value = "$&q_stop"
alter @ikick[pulse] = [ 0 0 100n 10p 10p 30p 4n ]
alter @idrive_i[sin] = [ 0 200u $f_value $i_start_value 0 0 ]
alter @istop_i[sin] = [ 0 -200u $f_value $i_stop_value 0 0 ]
alter @idrive_q[sin] = [ 0 200u $f_value $q_start_value 0 0 ]
alter @istop_q[sin] = [ 0 -200u $f_value $q_stop_value 0 0 ]
delete all
resume

* Lag of Q behind I over the last cycles of the drive
let idiff = v(ip) - v(in)
let qdiff = v(qp) - v(qn)
let from = $i_stop_value - 3n
let i_rise = 0
let q_rise = 0
let i_next = 0
meas tran i_rise when idiff=0 rise=1 td=$&from
meas tran i_next when idiff=0 rise=2 td=$&from
meas tran q_rise when qdiff=0 rise=1 td=$&i_rise
let drive_lag = 360 * (q_rise - i_rise) / (i_next - i_rise)
let driven_wrong = 0
if drive_lag > 180 & drive_lag < 360
  let driven_wrong = 1
end
echo "drive_lag_deg = $&drive_lag"
echo "driven_wrong = $&driven_wrong"
wrdata wake_sense.txt v(ip) v(in) v(qp) v(qn) v(enable) v(ready) v(timeout)
.endc
.end
