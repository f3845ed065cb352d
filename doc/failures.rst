Design failures
===============

Each entry is a failure met while bringing the design up, with its cause and
the fix. Figures name the testbench and corner that showed them, and are on
schematics unless marked extracted.

Start-up loop gain below 2
--------------------------

The first pairs (100/0.15 and 200/0.15 um at 1.0 mA) gave a loop gain of 1.47
at tt and 1.39 at ss in the startup testbench, against 2 in the budget. The
loaded tank resistance was 205 Ohm, not the 345 Ohm the plan assumed: the
inductor gives about 374 Ohm at 2.2 GHz, the coupling branches about 900 Ohm
and the pairs' output conductance about 1.3 kOhm.

Fix: tails of 1.35 mA (405/0.5 um at 1:27), pairs of 140/0.15 and 360/0.15 um,
bank switches three times wider and Rs raised to about 1 kOhm, which lowers the
branch conductance. The startup testbench then reads 2.06 at tt and 2.12 at ss,
but 1.86 at ff, which stays listed as open.

The attempts on the way, as loop gain at tt, ss and ff:

- tail at 1.4 mA alone: 1.83, 1.67, 1.78, with the ss tail in triode
- pairs 1.4 times wider and a smaller fixed MIM: 1.88, 1.80 at tt and ss
- bank switches twice as wide on top: 1.96, 1.90 at tt and ss
- Rs lengths of 1.6, 5, 8 and 12 um: 1.83, 2.05, 2.19, 2.31 at ss, with the
  recovery from the wrong sense slower as Rs grows
- PMOS at 0.18 um: Rp up to 231 Ohm, but the ss tail fell into triode
- Rs of 8 um at 1.35 mA: 1.998 at ff, with code 3 not recovered
- 1.4 mA with Rs of 6 um: 1.97 at ff, at 3.3 mA of supply

Read on the drawn core, with the startup testbench opening the extracted
qvco's pair gates behind probe sources, the loop gain is 2.03, 2.01 and 1.89
at tt, ss and ff (CI run of 6b93925), and 1.84 and 1.88 at the crossings
ff_hot_low and ff_passives_high (``make crossings`` on revision 1d63895). The
drawn core's wiring loads the tank a little more than the schematic blocks
did (1.94 at ff).

Core held in the wrong sense
----------------------------

With the planned coupling capacitors (150 fF) a start kicked toward the wrong
sense stayed there for every series resistor from 200 Ohm to 6 kOhm. The wrong
mode is only weakly unstable, so its departure rate is set by the in-phase part
of the coupling admittance over twice the tank capacitance.

Fix: coupling capacitors of 20x20 um (about 810 fF). The wrong mode now
decays, but slowly (the phase error doubles about every 4 ns), so 38 ns after a
wrong kick codes 0, 3, 5 and 7 were still out of quadrature at tt. A faster
decay needs about twice the branch loss, which would take the loop gain at ss
back to about 1.5. A fixed reading window cannot tell such a slow recovery
from a held wrong sense, so the quad and tune testbenches now start a short
sense run about 30 degrees off the wrong sense and take the rate at which the
lag leaves 270 degrees (at least 1 deg/ns counts as leaving). The quadrature
error is read from a separate run kicked toward the wanted sense.

Detector threshold inside the mismatch
--------------------------------------

The first detector held the replica 20 mV above the hold node, but the hold
node rose only 19 to 23 mV at 100 mV peak on each output (400 mVpp, the
specification's least swing), leaving 2 to 4 mV against about 15 mV of
mismatch. The followers run at an nUT of about 47 mV, and the coupling MIM into
the gate capacitance divides the swing by 0.79.

Fix: each follower's source is driven from the opposite output through its own
MIM and returned to the hold node through 20 kOhm, so the follower's Vgs swings
about twice the output. In a hand testbench with a stand-in four-phase source
the hold node now rises 71 to 85 mV at 100 mV peak and the offset is 32 mV,
leaving at least 30 mV on both sides at tt, ss and ff.

IBIAS switch leakage
--------------------

In a hand testbench of the bias cell, a minimum-length IBIAS switch let 148 nA
through in power-down at ff, 1.9 V, 70 C. Both halves of the switch are now 10/0.5 um, which leaves 1.2 nA.

Floating latch node in power-down
---------------------------------

The sleep testbench found one node whose power-down level depended on its
start: QB in the comparator's output latch, which sits between two pfets that
are both off while EN is low. A small nfet now pulls QB to VSS in power-down,
and the testbench reads no floating node at tt, ss and ff.

Junction current read from the well diodes
------------------------------------------

The first quad run read a junction share of 8 to 14%. The kit diode's current
output includes its charging current, so the 0.1 pF of well capacitance swinging
at 2.4 GHz read as conduction. The measurement now takes the diode's charging
current off its total. The true conduction is below 0.001% of the tail.

Simulator stalls
----------------

- A REF pulse with a high time of 15.425 ns stalled ngspice at its second
  rising edge ("timestep too small"). A high time of 15.4 ns runs.
- With the sequencer clocking the analog blocks, trapezoidal integration
  stalled at REF edges in the first cut, so the configuration sets Gear for
  every run. On the extracted core the wake-up testbenches took 14 to over 15
  CPU minutes with Gear at tt. They now set trapezoidal integration in their
  own decks, as the quad, tune and core testbenches do, which halves the step
  count for the same phase accuracy. At ff the wake-up testbench still took
  11.3 CPU minutes and the wrong-sense testbench 10.9. Two causes were found.
  Every 50 ps noise sample is a breakpoint, and ngspice cuts trtol from 7 to 1
  whenever an XSPICE device (here the co-simulated sequencer) is present
  ("Reducing trtol to 1 for xspice 'A' devices"). With noise samples 100 ps
  apart, running windows cut to what the junction window and READY at ss
  need, and ``set xtrtol=7`` in the control section, the two runs took 4.3
  and 4.0 CPU minutes at ff, with the figures within 0.01 degrees and 0.0005%
  of the trtol 1 run for the wake-up testbench.
- The kicked start of the wrong-sense testbench read 1.42 degrees at READY
  with trtol 7 and 0.94 with trtol 1, because its 3 mA kicks went on into the
  running oscillation until 16 ns before READY and moved the I swing by about
  10% each. The kicks are now 0.3 mA.
- With the kit's pw2dn diodes on the p-well bodies, the time step stalled a
  few nanoseconds after BIAS_EN fell, with every diode still reverse biased.
  ps2dn in their place stalled the same way, and a 20 Ohm deep n-well tap in
  series let the wake-up run finish but slowed it past the testbench's time
  limit. Each p-well junction is now its 40 fF of capacitance at 1.5 V reverse,
  so its conduction current is not simulated. This stays listed as open.
- With the well junctions moved to the top level, pw2dn was tried once more
  on the four NMOS body ports with area and perimeter (196 um2, 56 um). The
  wake-up testbench at tt stalled 7 ns after ENABLE fell at the end of the
  second wake-up ("timestep too small", 1.25e-21 s), with every p-well
  reverse biased, so the 40 fF stand-in stays.

Weak coupling and the attempts to raise it
------------------------------------------

The coupling testbench holds one lc_pair on its running waveform (code 7, tt)
and drives its bodies through the coupling branches a quarter period behind.
With the first cut's branches (Cc 20 x 20 um, Rs 2.85/6.0 um, about 810 Ohm)
it read m = 0.069 with the coupling current lagging the ideal by 69 degrees,
so only m cos(phi) = 0.024 of it pulled the two cores into quadrature. Most of
the lag does not come from Rs: with Rs at 254 Ohm the lag is still 53
degrees, because the drain junction of each driven device feeds the body swing
to the tank in quadrature with its body transconductance. The attempts, at
constant loop gain (startup testbench):

- Rs 2.85/1.0 um (254 Ohm), tails widened from 405 to 485 um (1.35 to 1.62
  mA) to win back the loop gain that the lower Rs costs (ff 1.85 to 1.70 at
  405 um, 1.92 at 485 um), fixed MIM from 17.25 to 16 um square to win back
  the band: m = 0.157 at -50.8 degrees, four times the in-phase coupling. The
  quadrature error under mismatch got worse, though: 5.84 degrees worst of ten
  tt samples against 3.09 before (sigma 1.8 against 0.9). Taking the
  mismatch out of the eight Rs alone in the worst sample moved its lag from
  95.84 to 91.09 degrees. A short res_high_po is mostly contact head, whose
  mismatch (6.3% over the root of the width) gives Rs a sigma of about 1.8%,
  and the lag moves 0.32 degrees for each percent of one Rs.
- Rs 5.73/3.3 um, the same 255 Ohm on the widest res_high_po: sigma 0.91,
  worst 3.20 degrees. Rs still dominated the worst sample (93.20 to 91.10
  degrees without its mismatch).
- Rs as two 5.73/7.9 um res_high_po in parallel, the same 255 Ohm with a
  quarter of the head mismatch: m = 0.155 at -51.4 degrees, quadrature error
  under mismatch 1.39 degrees worst of ten tt samples (sigma 0.45), 0.13
  degrees nominal, and the lag leaves the wrong sense at 8.7 deg/ns or faster
  (5 deg/ns before). This is the design now.

Body bias slow after wake-up
----------------------------

At wake-up the tank common mode falls from VDD to about 1.2 V and pulls every
body down through its Cc. With VBN made from 10 uA into 30 kOhm, the wake-up
testbench at tt showed the NMOS bodies at -0.35 V 40 ns after BIAS_EN and
still 0.06 V below their 0.29 V bias 400 ns after ENABLE, because 10 uA
recharges the eight coupling capacitors in hundreds of nanoseconds. The VBN
and VBP generators now run 40 uA into 7.3 kOhm (60 uA more supply current),
and the bodies settle within about 200 ns of BIAS_EN.

Finger width and the pair's gm
------------------------------

Drawing the NMOS pair with 10 um fingers (14 of them) instead of 5 um (28)
lowered gm_n from 11.2 to 10.5 mS and the loop gain at ff from 1.86 to 1.78,
because the kit's models bin by finger width. The NMOS keep 5 um fingers. The
PMOS gm does not change between 5 and 10 um fingers, so they use 10 um to
halve their device count.

Co-simulated sequencer in a two-pass testbench
----------------------------------------------

The wrong-sense testbench first finds where the loop gain passes 1 and then
drives the wrong mode until just after it, in a second transient of the same
deck. A sequencer in d_cosim does not restart for that second transient
(ngspice reports mismatched co-simulator input counts after `reset` and after a
plain second `tran`), so READY never came. Running the synthesised sequencer
as the kit's cell netlists instead doubled the cost of each time step, and on
the extracted core the testbench took 11 CPU minutes at tt with trapezoidal
integration. It now runs one transient holding three wake-ups: the kicked one,
then a pause (`stop at`) where the drive of the second is set with `alter`, and
`resume`. The co-simulated sequencer serves all three.

Band low on the extracted core
------------------------------

The first extracted tune runs read fmax of 2.546 GHz at tt and 2.4945 GHz at
ss, below the 2.52 GHz row, with fmin of 2.1649 GHz at ff (schematic: 2.733,
2.664 and 2.270). The schematic's estimated wire loads had been dropped once
qvco was drawn, and the drawn tank wiring adds more than they did: each tank
node carries about 285 fF of extracted capacitance. At 3 nH the differential
tank capacitance is 1.30 pF at fmax and 1.90 pF at fmin, so taking 140 fF off
both ends moves fmax up 5.9% and fmin up 3.9%, which leaves about the same
margin at both rows. Each half of the fixed MIM went from 11.3 to 9.6 um
square (about 255 to 184 fF).

Testbench defects found on the extracted runs
---------------------------------------------

- ``wrdata`` writes six significant digits, so past 1 us the time column
  steps in 10 ps, about 9 degrees at the carrier, and two samples of the
  wake-up run carried the same time. The wake-up testbenches set ``numdgt``
  to 12.
- ``numpy.arange`` put a noise sample on the stop point of one window, so the
  PWL source held two points at 780 ns and ngspice warned of non-increasing
  time points. The sample count is now taken from the window length, and a
  test covers both noise files' windows.
- ngspice's ``stop at`` did not parse ("Syntax error parsing breakpoint
  specification"), so the first single-transient wrong-sense run never paused,
  and its drive was set after the run (lag 2.3 degrees, not driven).
  ``stop when time > 245e-9`` works, and the stop must be deleted before
  ``resume``.
- ngspice's ``.noise`` does not run with KLU, which the running-core include
  selects, so the noise testbench sets the Sparse solver again.
- The detector testbench stepped at 5 ps with Gear for 900 ns, more than 10 CPU
  minutes on the extracted core. It now runs trapezoidal at 10 ps while the
  core runs and 50 ps with the tanks damped (3.6 CPU minutes at tt).

Body bias at the resistor corner
--------------------------------

At the crossing ff_passives_high (ff devices, res and cap high, 1.9 V, 70 C)
the startup testbench read VBN at 0.418 V and VDD - VBP at 0.420 V, against
0.2 to 0.4 V in the project rows (0.28 V at ff and 0.30 V at ss). Each
generator drove a current mirrored from IBIAS into a res_high_po, so the bias
followed the resistor corner.

Fix: each level is a divider of six like res_high_po units (0.35/6.5 um), one
unit against five, so VBN and VDD - VBP are VDD/6 and the sheet resistance
cancels. A PMOS head switch (VBN) and an NMOS foot switch (VBP) open the
dividers in power-down. The startup testbench then read 0.313 and 0.315 V at
ff_passives_high and 0.295 and 0.298 V at tt (``signoff sim`` at each corner
on the working copy that became revision 838a437, still with the first
4/0.15 um head switch).

Power-down current at ss
------------------------

The sleep testbench read 154 nA at ss (1.7 V, 0 C) against 45 nA at ff and
7 nA at tt. A copy of the sleep testbench that probed the ENABLE delay cell
(``signoff sim`` at ss, averaged over 400 to 600 ns) found 145 nA through X1
and X5 of sky130_fd_sc_hd__dlygate4sd3_1. X1 is its 0.42/0.5 um hvt pfet, and
it conducted with its gate at VDD. Plain ngspice runs of the same deck outside
signoff drew different parameters for that model on each run and stopped on
the BSIM4 check ("Dsub = -0.0586 is negative", "Pclm = -0.145 is not
positive"), so the ss model of that bin is suspect.

Fix: the delay is two sky130_fd_sc_hd__dlygate4sd1_1 in series, whose devices
are all 0.15 um long (about 220 ps at ff against 55 ps for the and2, from the
kit's ff Liberty). The sleep testbench then read 8.3 nA at ss and 45.3 nA at
ff, and a project row holds power-down within 200 nA at every corner.

Leaking head switch of the VBN divider
--------------------------------------

The first head switch of the new VBN divider was a 4/0.15 um pfet. The sleep
testbench at ff then read 113.6 nA, up from 45 nA. A hand operating point of
the bias cell in power-down at ff, 70 C put 68 nA through that pfet alone
with its gate at VDD. An 8/0.5 um pfet leaks a few fA there and moves VBN by
3 mV at ff while running, so the head switch is 8/0.5 um.

Tail node above VDD at wake-up
------------------------------

When BIAS_EN rises, the tail pull-ups release while the tail mirror's gate is
still ramping, so the tail node floats at VDD and the rising NMOS bodies and
the tail gate push it up through their junction and overlap capacitances.
The wake testbench at ff read 2.04 V on TAILI and TAILQ 12.6 ns after BIAS_EN.
A first hold device, a 15/0.5 um slice of the tail mirror on the unramped
gate NB, changed nothing: NB rises no faster than the ramp, because the
50 uA from IBIAS charges the ramp capacitor through NB.

Fix: a 0.42/4 um nfet on EN from each tail node to VSS. It pulls the node off
VDD as soon as the pull-ups release and adds about 30 uA to the supply while
running. The wake testbench at ff read 1.914 V at most on both tail nodes, and
a 0.42/2 um device 1.907 V (``signoff sim`` at ff, revision 838a437 and a
copy of it with the shorter device).

Drifting tank capacitance in the model fit
------------------------------------------

The first driven runs of qvco for the model fit held the Q tank on a sine
that started at its trough and read the I tank after 24 ns. The body nodes
then carried an offset of up to 0.45 V that decays through the 100 kOhm body
resistors, and VBN moved by 13 mV as the bodies began to swing, so the lag-state
capacitance at code 4 crept by 0.8% over the run and the fitted frequency by
0.4%. A free-running core drifts the same way: a hand run of the whole core at
code 4 and tt, 250 ns from a kick, read 2.3630 GHz from 110 to 130 ns and
2.3618 GHz from 230 to 250 ns.

Fix: the drive rises along a raised cosine over 4 ns, the mid code settles for
120 ns and every other code for 50 ns before it is read, and the comparison
run reads its last 40 ns of 200 ns. The model testbench prints the drift of
the transistor frequency between its last two 40 ns windows
(transistor_drift_pct).

Supply current of the model fit
-------------------------------

The first fit fed the IBIAS mirror's reference from VDD, so the fitted
power-down current was 50 uA and the running current 50 uA too high. The
reference now runs from its own bench supply, as in the common surroundings.

A string parameter in Icarus
----------------------------

Icarus 13 refuses to pass a string parameter of a testbench module on to the
model ("Unable to bind variable"), although a literal or a macro passes. The
model sweep takes its parameter file from the macro INTAQ_PARAMS.

DET after DET_EN fell, in the model
-----------------------------------

The first model scheduled each comparator decision 0.5 ns after the strobe,
so a decision taken on the CLK rise that raised READY landed after DET_EN had
fallen and set DET again. The sequencer testbench saw DET high from 422 ns
through the next power-down. DET is now masked with DET_EN, and the latch is
cleared again when DET_EN rises.

Model check of the ss delay cell in the model testbench
-------------------------------------------------------

The first model testbench wrote its own ngspice start-up file, which dropped
signoff's ng_nomodcheck. The comparison run at ss then stopped on the BSIM4
check of the dlygate4sd3 cell's hvt pfet (Dsub and Pclm negative), the model
already recorded under the power-down current at ss. The testbench now uses
signoff's start-up file and fails when it is not set.

Quadrature error of the mirror-drawn core
-----------------------------------------

The first drawn core was one core cell mirrored about the axis between the
cores, as planned. Its quadrature error was 1.35, 1.06 and 1.46 deg at tt, ss
and ff and 2.0 deg at the crossing ff_cold_high, against 0.07 deg for the
schematic (CI run of 32c77c8). A quadrature pair is unchanged only by the
rotation IP to QP to IN to QN to IP, with each body and coupling node
following its device, and the mirror left capacitances with no rotated
partner: 1.21 fF each between BNIN and BNQP and between BNIP and BNQN, the
same on the PMOS bodies, 0.44 fF between coupling nodes of the two cores, and
4.7 fF from BNIP to VBP against 0.3 fF for BNIN (the extracted table of that
run, read pair by pair).

Fix: the coupling cell and the cores were redrawn for the rotation. Each core
is symmetric about its own P/N axis with its body, bias and coupling routes.
The crossing and its dummy span the same four tracks and differ only in their
vias, VSS walls and guard tracks part the routes bound for the two cores, a
metal4 strip parts the MIM top plates across the axis, every pair device
carries a dummy of its gate wire on its other strap, and each bank bit's A and
B bias lines run to the same height. The largest spread of the extracted
table under the rotation is now 0.144 fF, and the quad testbench reads 0.17,
0.17 and 0.12 deg at tt, ss and ff (CI run of 6b93925) and at most 0.17 deg
at the crossings.

Faults met while redrawing, each mended before the redraw was merged:

- a sign error in the Q core's bank CODE feeds shorted them (LVS);
- via2 landing pads under Magic's minimum size (DRC);
- crossing tracks of unequal length, which left the four crossing nets
  unequal in the rotation table until every track spanned all four nets.

Bank switches beyond the 1.8 V range
------------------------------------

The off bank switches' nodes returned to CODEB at VDD through 30 um
res_high_po, and the bank MIM coupled most of the tank swing on top, so at ff,
1.9 V, code 0 they swung from 1.61 to 2.25 V and each off switch saw 2.25 V
from gate to drain (the review's reduced CI deck of 32c77c8), above the
1.95 V of the kit's valid range.

Fix: the CODEB inverter of each bit now runs between VSS and VMID, a mid-rail
level from the bias cell, so an off switch's nodes sit at VMID and swing
inside the range. The quad testbench at code 0 reads at most 1.38 V across any
qvco device at tt, ss and ff (CI run of 6b93925).

Two faults followed. With the on nodes held only through the res_high_po, the
falling tank common mode at wake-up pulled them below VSS through the bank
MIMs; a 15 um pull-down finger on CODE at the outer end of each switch chain
now holds them at VSS. At ff the BIAS_EN edge coupled from the EN trunk into
CODE0 and lifted it above the supply; the EN trunk now runs beside VDD and
VTUNE beside CODE0. The wake testbench reads an NMOS body forward bias of at
most 0.146 V (CI run of 6b93925).

False READY with the tanks damped
---------------------------------

At the crossing ff_hot_low the wake testbench's damped-tank wake-up raised
READY with no oscillation: hold sat 28 mV below replica at about 0.38 V, yet
DET was high at two strobes in a row (the wake testbench of 32c77c8 rerun
with hold, replica and strobe saved). The comparator's 8/1.5 um input pair had
little overdrive at that level, so the latch and its unequal output loads
(the DET and DETB gates) decided. The detect testbench's idle case started
from its settled state and missed it.

Fix: DET and DETB are driven by NOR gates of the same build, so the latch
sees equal loads, the input pair is 16/1.5 um and the latch devices are
0.5 um long. The detect testbench now follows hold and replica down from VDD
through a wake-up, reads DET at every strobe and runs at 1.7 and 1.9 V, and a
new testbench measures the comparator's offset over 20 mismatch samples. The
first offset runs showed the reset devices' release at the strobe edge
setting about a third of the spread, and they became 1/0.5 um. The idle hold
now sits 24.6 to 42.7 mV below the replica at every corner and crossing, with
the hold node down to 0.30 V (``make crossings`` on revision 1d63895),
against an offset of 5.5 mV at 3 sigma (CI run of 6b93925), and the damped
wake-up ends in TIMEOUT at every corner and crossing.

Device voltages on two netlists
-------------------------------

The first device-voltage runs read the bank's nets by their extracted names
(``xbanki_a0``), so the same testbenches stopped on the schematic netlist,
where they are ``xbanki.a0``. The quad and wake testbenches now save both
names, ngspice drops the one that does not exist, and the script reads the
node voltages from the ngspice raw file, which holds what was saved.

