# Intaq datasheet

Intaq is a 2.4 GHz quadrature LO core for the radio of a duty-cycled wearable
sensor chip, on SKY130. Two complementary cross-coupled LC cores share one
supply, and each core's outputs drive the bodies of the other core's pair
through cap_mim_m3_1 capacitors, so no coupling transistor takes current from
the tanks. A tail mirror with power-down, a switched MIM bank with a MOS
varactor, a diode peak detector with a StrongARM comparator and a small
SystemVerilog sequencer bring the core up from power-down and raise READY.

The qvco core (both LC pairs, both banks and the coupling network) is drawn in
Magic, and every transistor figure below comes from its extraction, with the
bias, detector and comparator as schematics, unless it is marked otherwise.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V | one supply for every block |
| IBIAS | input | 50 uA into the pin | opened by a series switch in power-down |
| REF | input | 32 MHz, CMOS | stopped at the input gate while ENABLE is low |
| ENABLE | input | CMOS, asynchronous | low holds the sequencer in reset and powers the core down |
| RST_N | input | CMOS, active low | asynchronous assert, synchronous release |
| CODE[2:0] | input | CMOS, static | band code, binary, 7 is the lowest band |
| VTUNE | input | 0.2 to 1.5 V | varactor well |
| IP, IN, QP, QN | output | common mode 0.99 to 1.44 V over the corners | each drives the gates of one mixer switch pair |
| READY | output | CMOS | high once two detections in a row were seen |
| TIMEOUT | output | CMOS | high if no amplitude was seen 64 REF cycles after the release |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.7 to 1.9 V |
| Temperature | 0 to 70 C |
| Tank inductors | 3.0 nH differential, Q 10 at 2.44 GHz (2.3 Ohm in each leg), outside the drawn core |
| Load on each output | the gates of one mixer switch pair, two nfet_01v8 of 10/0.15 um with sources and drains at 0.2 V through 100 Ohm; with the LO's common mode at 0.99 to 1.44 V these switches never turn off, so the load is their gate capacitance, not a commutating mixer |
| Bias current | 50 uA from a pfet_01v8 mirror |
| VTUNE source | 10 kOhm |
| Logic inputs | driven by sky130_fd_sc_hd__inv_2 |

The corners of the specification are tt (1.8 V, 27 C), ss (1.7 V, 0 C, resistors
and capacitors high) and ff (1.9 V, 70 C, resistors and capacitors low).

The outputs' common mode is not VDD/2. Read from the quad testbench's
waveforms of the CI run named below (mean of each pair over its last 10 ns,
every code), it is 1.20 to 1.24 V at tt, 0.99 to 1.05 V at ss and 1.44 V at
ff, and stays within 0.99 to 1.44 V at the crossings of the specification's
ranges. The lowest point of any output over the cycle is 0.82 V at tt, 0.62 V
at ss and 1.05 V at ff in the same waveforms. With the mixer switches' sources
and drains at 0.2 V, their gate-source voltage never falls below 0.42 V, so
they stay on, or near threshold at ss, over the whole LO cycle and never
commutate.

## Performance

Every figure below comes from one run of `.ci/run` on a clean clone of
revision 6b93925 with an empty HOME, which ran `signoff run
signoff/intaq.toml`. The source column says what was simulated: extracted
means the Magic extraction of qvco with the schematic bias, detector and
comparator around it, model means the real-number model against the
extracted core, and logic means the sequencer's RTL, its synthesised netlist
or its placed and routed layout. The mismatch column is the worst of ten
fixed-seed samples at tt and at ss. The plots below were drawn by
`scripts/datasheet_plots.py` (`make datasheet-plots`) from that run's
testbench folders, and the layout plot by `make layout-plot` from the same
revision.

| Row of the specification | Limit | tt | ss | ff | Mismatch, worst | Source |
|---|---|---|---|---|---|---|
| Lowest frequency over codes and tuning | at most 2.36 GHz | 2.191 GHz | 2.131 GHz | 2.242 GHz | | extracted |
| Highest frequency over codes and tuning | at least 2.52 GHz | 2.679 GHz | 2.641 GHz | 2.687 GHz | | extracted |
| Least overlap of adjacent codes in the band | at least 0 | 49.0 MHz | 39.0 MHz | 52.4 MHz | | extracted |
| Points where Q does not lag I | 0 | 0 | 0 | 0 | 0 | extracted |
| Quadrature error, worst code | at most 3 deg | 0.17 deg | 0.17 deg | 0.12 deg | | extracted |
| Quadrature error under mismatch | at most 5 deg | | | | 1.22 deg (tt, sample 5) | extracted |
| Largest bulk junction current, share of the tail | at most 1% | 0.00002% | 0.0000005% | 0.0021% | | extracted |
| Differential swing, each pair | at least 400 mVpp at ss | | 1269 mVpp | | | extracted |
| I/Q amplitude imbalance (stretch) | at most 3% | 0.19% | 0.25% | 0.21% | | extracted |
| Whole circuit wakes with READY, order I+, Q+, I-, Q- | 1 | 1 | 1 | 1 | | extracted |
| ENABLE to READY | at most 500 ns | 249.5 ns | 280.8 ns | 249.5 ns | | extracted |
| Quadrature error at READY | at most 3 deg | 0.06 deg | 0.60 deg | 0.26 deg | | extracted |
| Peak junction current during wake-up | at most 1% | 0.0012% | 0.0004% | 0.015% | | extracted |
| Supply current, running | at most 4.5 mA at tt | 3.58 mA | | | | extracted |
| Supply current, power-down | at most 200 nA at ff | | | 45.4 nA | | extracted |
| Nodes floating in power-down | 0 | 0 | 0 | 0 | | extracted |
| Model frequency against the transistors, code 4 | at most 0.5% | 0.164% | 0.172% | 0.127% | | model |
| Phase noise at 1 MHz, Leeson estimate (stretch) | at most -110 dBc/Hz | -117.7 dBc/Hz | -118.1 dBc/Hz | -117.0 dBc/Hz | | extracted |
| Sequencer testbench failures | 0 | 0 | | | | logic |
| Outputs unknown after reset, RTL and netlist | 0 | 0 | | | | logic |
| Router, antenna and DRC violations | 0 | 0 | | | | logic |
| Worst setup slack, slow and fast, 5% derate | at least 0 | 9.17 ns | | | | logic |
| Worst hold slack, slow and fast, 5% derate | at least 0 | 1.16 ns | | | | logic |

The project's own rows, from the same run:

| Project row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Tail Vds - Vdsat, code 7 | at least 0 | 0.242 V | 0.027 V | 0.520 V | extracted |
| Loop gain (gm_n + gm_p) Rp/2, code 7 | at least 2 | 2.03 | 2.01 | 1.89, open | extracted |
| VBN | 0.2 to 0.4 V | 0.292 V | 0.276 V | 0.309 V | extracted |
| VDD - VBP | 0.2 to 0.4 V | 0.298 V | 0.281 V | 0.314 V | extracted |
| DET running and idle, at 1.7 and 1.9 V | 1 and 0 | 1, 0 | 1, 0 | 1, 0 | extracted |
| Hold minus replica, idle, at 1.7 and 1.9 V | printed | -30.6, -31.9 mV | -33.1, -34.7 mV | -28.3, -29.4 mV | extracted |
| Hold minus replica, running, at 1.7 and 1.9 V | printed | 310, 324 mV | 294, 310 mV | 309, 318 mV | extracted |
| Least Vds - Vdsat of the detector's sinks | at least 0 | 0.202 V | 0.270 V | 0.128 V | extracted |
| Comparator offset, 3 sigma of 20 samples | within 10 mV | 5.5 mV | 5.1 mV | | schematic |
| Three starts wake, one driven into the wrong sense | 1 | 1 | 1 | 1 | extracted |
| ENABLE to READY, worst of the three starts | at most 500 ns | 249.7 ns | 281.1 ns | 249.7 ns | extracted |
| Quadrature error at READY, worst of the three | at most 3 deg | 0.29 deg | 1.54 deg | 0.19 deg | extracted |
| Supply current, power-down, every corner | at most 200 nA | 7.2 nA | 8.3 nA | 45.4 nA | extracted |
| Largest Vgs, Vgd or Vds in qvco, running at code 0 | at most 1.95 V | 1.38 V | 1.38 V | 1.33 V | extracted |
| NMOS body forward bias in qvco, running at code 0 | at most 0.3 V | 0.036 V | 0.204 V | 0 V | extracted |
| Largest Vgs, Vgd or Vds in qvco, wake testbench | at most 1.95 V | 1.81 V | 1.71 V | 1.92 V | extracted |
| NMOS body forward bias in qvco, wake testbench | at most 0.3 V | 0.099 V | 0.146 V | 0.117 V | extracted |

The device voltages are read at every saved instant from the terminals of
every 1.8 V MOS device of qvco and the bias cell: running at code 0, with every
bank switch off, and over the whole wake testbench (power-down, two wake-ups,
the wake-up with IBIAS open and the one with the tanks damped). Printed beside
them with no row, from the same runs:

| Figure | Kit's range | tt | ss | ff |
|---|---|---|---|---|
| PMOS body forward bias in qvco, running at code 0 | 0.1 V | 0.36 V | 0.32 V | 0.41 V |
| PMOS body forward bias in qvco, wake testbench | 0.1 V | 0.50 V | 0.54 V | 0.48 V |
| PMOS body reverse bias in qvco, wake testbench | 1.95 V | 1.90 V | 1.78 V | 2.02 V, open |
| Largest Vgs, Vgd or Vds in the bias cell, wake testbench | 1.95 V | 2.19 V, open | 2.09 V, open | 2.25 V, open |

The detector's and comparator's devices are not judged. The detector's four
source followers exceed 1.95 V from gate to source whenever the LO runs with
DET_EN low, which is the state after READY, and the comparator's input pair
exceeds it from drain to source for a moment at each strobe while the detector
is on.

The specification sets the PMOS bodies near 0.3 V below the supply, so the
PMOS pairs run with 0.3 to 0.55 V of forward body bias, beyond the 0.1 V to
which the kit's models are characterised (see the limits of the models). The
2.02 V of PMOS body reverse bias at ff lasts about 2 ns, while every CODE bit
falls in power-down and pulls the bank's CODEB nodes about 0.12 V below VSS.
The bias cell's 2.19 to 2.25 V appear only with the IBIAS pin left open,
which lets the pin float to about -0.4 V in power-down.

The loop gain at ff stays below the project's target of 2. It, the PMOS body
reverse bias, the bias cell's devices with IBIAS open and the detector's
followers are listed as open.
The crossings of the specification's ranges are recorded in the project's
crossings notes.

## Wake-up

ENABLE releases the sequencer's reset through two flip-flops. BIAS_EN and
DET_EN then rise together, and the tail mirror's gate ramps through an RC over
about 100 ns. The sequencer ignores DET for two REF cycles while the
detector's hold and replica nodes fall from VDD, then raises READY after two
detections in a row and turns the detector and comparator off. If no second
detection comes within 64 REF cycles (2 us) of the release, TIMEOUT rises
instead. ENABLE low stops REF at the input gate, resets the sequencer, opens
IBIAS, pulls the tank outputs and tails to VDD and turns the body bias off.
ENABLE reaches the synchroniser's clock gate through two dlygate4sd1 cells, so
the gate opens after the and2 on REF has settled. While BIAS_EN is low a small
NMOS on EN holds each tail node, so it does not float above VDD when the
pull-ups release. The body biases are VDD/6 from dividers of like
res_high_po units, so the sheet resistance cancels. The bank's off switch
nodes return to VMID, a mid-rail level from the bias cell, so they swing
inside the 1.8 V devices' range; the on nodes are held at VSS by a pull-down
finger at the end of each switch chain.

![Wake-up](datasheet_wakeup.png)

## Tuning

The band code switches three binary-weighted MIM pairs, and VTUNE sets the
accumulation varactors. The curves are the real-number model's, fitted at each
corner, and the markers are the transistor figures of the tune testbench at
the tuning ends on the extracted core.

![Frequency against VTUNE](datasheet_tuning.png)

## Quadrature

Q lags I by 90 degrees. The quadrature error at VTUNE 0.85 V for each code, on
the extracted core:

![Quadrature error against code](datasheet_quadrature.png)

## Phase noise

ngspice has no periodic noise analysis, so the phase noise is a Leeson
estimate: the tank noise current that .noise reads at the running bias, the
tank reactance and the swing give the 1/f^2 region. It says nothing about the
flicker corner.

![Leeson estimate of the phase noise](datasheet_phase_noise.png)

## Layout

![qvco layout](qvco_layout.png)

The I core lies above the coupling capacitors and the Q core below them. The
layout is balanced under the quadrature rotation (IP to QP to IN to QN, with
every body, coupling and bank node following its device): each core is
symmetric about its own P/N axis, the inverted I-to-Q crossing and a dummy
crossing on the I side share four tracks and differ only in their vias, and
grounded walls and guard tracks part the routes bound for the two cores. In
the extracted capacitance table of the CI run no orbit under the rotation
spreads by more than 0.144 fF, and no capacitance between an I-core net and a
Q-core net other than the coupling MIMs exceeds 0.054 fF. Each NMOS sits in
its own p-well in deep n-well and each PMOS in its own n-well, with guard
rings and poly dummies. The drawn core is 53,396 um2.

## Real-number model

`model/intaq_model.sv` models the qvco, bias, detector and comparator for chip
simulations, with real-valued outputs. Its frequency is the resonance of the
tank inductor against a capacitance table over code and VTUNE (three tuning
points, linear between them), shifted by the coupling of the two tanks:

    f0 = sqrt(1 - R^2 C / L) / (2 pi sqrt(L C))
    Q (x - 1/x) = m cos(phi),   x = f / f0

L and R are the inductor of the top level. m is the coupling transadmittance
|Y21| over the inductor's loss conductance, phi the angle of Y21 (zero for an
ideal inverting coupling, negative for a lag) and Q the tank's omega0 C over
that conductance. The envelope grows at omega0 / 2Q (g sqrt(I/I0) - 1) from
the tank's thermal amplitude and is limited at the fitted swing, which scales
with the tail current. ENABLE low puts the outputs at VDD and the supply
current at its power-down value.

The model testbench fits every parameter at each corner on driven copies of
the netlist that the rows judge, with the extracted qvco: the I tank is held
on a sine with a floating common mode and the Q tank on a sine a quarter
period behind or ahead, with every load of the running core on the tanks.
The lag and lead currents give the own admittance and Y21, two swings and two
frequencies give the swing and frequency at which the drive delivers no
current, and a run with the tanks at no swing gives the power-down current
and the tail ramp. It then runs the model in Icarus and the whole transistor
core through the top level at code 4 and VTUNE 0.85 V, for 200 ns from a
kick, and compares the frequencies of its last 40 ns. The fit never reads
that run.

The model testbench's figures at code 4 and VTUNE 0.85 V, from the same run:

| Figure | tt | ss | ff |
|---|---|---|---|
| Model frequency | 2.3502 GHz | 2.3119 GHz | 2.3803 GHz |
| Transistor frequency, 160 to 200 ns | 2.3463 GHz | 2.3079 GHz | 2.3773 GHz |
| Transistor drift against 120 to 160 ns | -0.021% | -0.021% | -0.015% |
| m | 0.154 | 0.154 | 0.148 |
| phi | -20.1 deg | -20.9 deg | -21.9 deg |
| Q | 9.56 | 9.40 | 9.69 |
| Running swing, differential peak | 0.633 V | 0.594 V | 0.641 V |
| Small-signal loop gain, core and loads | 4.01 | 4.05 | 3.59 |
| Supply current, running | 3.66 mA | 3.51 mA | 3.75 mA |
| Supply current, power-down (qvco, bias, detector) | 0.64 nA | 0.51 nA | 2.98 nA |
| Tail rise time constant | 81.1 ns | 89.3 ns | 71.5 ns |

The model sits 0.13 to 0.17% above the transistors. The driven fit holds the
tank voltage sinusoidal, so it leaves out the harmonic currents that lower a
free-running oscillator's frequency slightly, one likely part of that offset. `model/intaq_tt.params` holds
the parameters fitted at tt (`make model-params`), which the sequencer's
testbench uses.

## Sequencer

The sequencer is synthesised to sky130_fd_sc_hd cells. Its testbench runs it
around the real-number model with REF at 32 MHz: a normal wake, no
oscillation (TIMEOUT 64 cycles after the release), power-down in the middle of
a wake, a second wake, ENABLE at 32 offsets across the REF period, and a DET
that drops after one detection. With the parameters fitted at tt the model
raises READY 218.8 ns after ENABLE, one REF period before the transistors,
because its tail current rises at once rather than after the mirror's RC
delay. The reset test starts the RTL and the synthesised netlist (with the
kit's cell models) from an unknown state and counts outputs left unknown.

The stock OpenROAD flow places and routes it on sky130hd in a 60 um square.
Timing uses the slow library at 1.60 V and -40 C and the fast one at 1.95 V and
-40 C, the nearest that the kit offers outside 1.7 to 1.9 V, with a 5% derate
and REF's 31.25 ns period. Hold is repaired to a 1 ns margin at the fast
corner.

## Limits of the models

- The kit's pfet_01v8 is characterised to about 0.1 V of forward body bias.
  The PMOS bodies sit about 0.3 V below VDD and swing around it, so the body
  effect, m and the junction current of the PMOS pairs are extrapolations of
  the model.
- A forward-biased PMOS source also injects into the vertical PNP formed with
  the p-substrate. The MOS model leaves that device out, so its current to the
  substrate is not in any figure.
- Each p-well junction of the NMOS pairs is simulated as its 57 fF at 1.5 V
  reverse bias, because the kit's pw2dn diode stalls the ngspice time step
  when the core powers down. Its conduction is computed afterwards from the
  node voltages by the kit's junction law. The kit has no n-well diode model,
  so ps2dn stands in for the n-well junctions.
- The phase noise is a Leeson estimate from .noise, with no flicker corner.
- The real-number model has two identical tanks, so its I/Q phase is exactly
  90 degrees. The quadrature error comes from the transistors alone.
- The model's detector threshold (41 mV single-ended peak) and detector settling
  time (40 ns) are design values of the detector, not fitted. Its tail current
  follows a first-order rise with the fitted time constant, while the
  transistors' ramp is S-shaped, so the model's start-up time is an estimate.
- The model's supply current leaves out the detector and comparator, which
  run only until READY, and the sequencer.
