Intaq comparator offset from a slow differential ramp

.include benches/surroundings.spice

* INPUTS
* INP - INM ramps from -20 to +20 mV over 80 strobes (0.5 mV a strobe) around
* 0.4 V, the idle hold and replica level. Each input comes through 10 kOhm and
* 0.1 pF, about the source impedance of HOLD and REPL.
.param vcm=0.4 span=20m tramp=2.5u tstart=60n
vdd vdd 0 {vdd}
vddb vddb 0 {vdd}
ven en 0 {vdd}
vdiff diff 0 pwl(0 {-span} {tstart} {-span} {tstart + tramp} {span})
binp inp_src 0 v = {vcm} + v(diff)/2
binm inm_src 0 v = {vcm} - v(diff)/2
rinp inp_src inp 10k
rinm inm_src inm 10k
xcinp inp 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xcinm inm 0 sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* STROBE
* REF through a kit inverter and the clock gate of the top level, held open
vref ref_b 0 pulse({vdd} 0 10n 0.2n 0.2n 15.4n 31.25n)
xdref ref_b ref vddb 0 input_driver
xgate ref en 0 0 vdd vdd strobe sky130_fd_sc_hd__dlclkp_1

* COMPARATOR
* DET drives a kit inverter, as the sequencer's input
xcomparator vdd 0 inp inm strobe en det comparator
xload det 0 0 vdd vdd det_b sky130_fd_sc_hd__inv_2

* Gear with steps of 50 ps or less reads the threshold within 0.1 mV of 20 ps
.option method=gear

.control
save v(vdd) v(det) v(diff) v(strobe)
tran 10p 2.62u 0 50p
let half = v(vdd)[0] / 2
let tend = time[length(time) - 1]

* DECISIONS
* DET is read 1 ns before each strobe rises, where it holds the previous
* strobe's decision. The offset is INP - INM at the first strobe that sets
* DET, so it is a multiple of the ramp's step above the true threshold.
let offset_mv = 1000
let rises = 0
let k = 1
while k <= 82
  meas tran strobe_at when v(strobe)=$&half rise=$&k
  let read_at = strobe_at + 30.25n
  meas tran det_v find v(det) at=$&read_at
  meas tran diff_v find v(diff) at=$&strobe_at
  if strobe_at > 60n
    if det_v > half & rises = 0
      let offset_mv = 1000 * diff_v
      let rises = 1
    end
    if det_v < half & rises = 1
      let rises = 2
    end
  end
  let k = k + 1
end

* A threshold outside the ramp, or DET falling again above it, prints no figure.
if rises = 1 & tend > 2.61u
  echo "offset_mv = $&offset_mv"
else
  echo "detect_offset: no single threshold inside the ramp (strobes $&k, state $&rises)"
end
.endc
.end
