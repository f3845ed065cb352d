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
| IP, IN, QP, QN | output | about 1.2 V common mode | each drives one mixer switch pair |
| READY | output | CMOS | high once two detections in a row were seen |
| TIMEOUT | output | CMOS | high if no amplitude was seen 64 REF cycles after the release |

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 1.7 to 1.9 V |
| Temperature | 0 to 70 C |
| Tank inductors | 3.0 nH differential, Q 10 at 2.44 GHz (2.3 Ohm in each leg), outside the drawn core |
| Load on each output | one mixer switch pair, two nfet_01v8 of 10/0.15 um, sources and drains at 0.2 V through 100 Ohm |
| Bias current | 50 uA from a pfet_01v8 mirror |
| VTUNE source | 10 kOhm |
| Logic inputs | driven by sky130_fd_sc_hd__inv_2 |

The corners of the specification are tt (1.8 V, 27 C), ss (1.7 V, 0 C, resistors
and capacitors high) and ff (1.9 V, 70 C, resistors and capacitors low).

## Performance

Every figure below comes from one run of `.ci/run` on a clean clone of
revision d302948 with an empty HOME, which ran `signoff run
signoff/intaq.toml`. The source column says what was simulated: extracted
means the Magic extraction of qvco with the schematic bias, detector and
comparator around it, schematic means one core built from the schematic
lc_pair and cap_bank, model means the real-number model against the
extracted core, and logic means the sequencer's RTL, its synthesised netlist
or its placed and routed layout. The mismatch column is the worst of ten fixed-seed samples at
tt and at ss. The plots below were drawn by `scripts/datasheet_plots.py`
(`make datasheet-plots`) from that run's testbench folders, and the layout
plot by `make layout-plot`.

| Row of the specification | Limit | tt | ss | ff | Mismatch, worst | Source |
|---|---|---|---|---|---|---|
| Lowest frequency over codes and tuning | at most 2.36 GHz | 2.200 GHz | 2.138 GHz | 2.253 GHz | | extracted |
| Highest frequency over codes and tuning | at least 2.52 GHz | 2.712 GHz | 2.671 GHz | 2.724 GHz | | extracted |
| Least overlap of adjacent codes in the band | at least 0 | 51.8 MHz | 41.6 MHz | 53.9 MHz | | extracted |
| Points where Q does not lag I | 0 | 0 | 0 | 0 | 0 | extracted |
| Quadrature error, worst code | at most 3 deg | 1.35 deg | 1.06 deg | 1.46 deg | | extracted |
| Quadrature error under mismatch | at most 5 deg | | | | 2.48 deg (tt, sample 1) | extracted |
| Largest bulk junction current, share of the tail | at most 1% | 0.00003% | 0.000002% | 0.0010% | | extracted |
| Differential swing, each pair | at least 400 mVpp at ss | | 1212 mVpp | | | extracted |
| I/Q amplitude imbalance (stretch) | at most 3% | 0.55% | 0.48% | 0.59% | | extracted |
| Whole circuit wakes with READY, order I+, Q+, I-, Q- | 1 | 1 | 1 | 1 | | extracted |
| ENABLE to READY | at most 500 ns | 249.5 ns | 280.9 ns | 249.5 ns | | extracted |
| Quadrature error at READY | at most 3 deg | 0.96 deg | 0.46 deg | 1.17 deg | | extracted |
| Peak junction current during wake-up | at most 1% | 0.0002% | 0.0001% | 0.0020% | | extracted |
| Supply current, running | at most 4.5 mA at tt | 3.56 mA | | | | extracted |
| Supply current, power-down | at most 200 nA at ff | | | 45.2 nA | | extracted |
| Nodes floating in power-down | 0 | 0 | 0 | 0 | | extracted |
| Model frequency against the transistors, code 4 | at most 0.5% | 0.109% | 0.129% | 0.088% | | model |
| Phase noise at 1 MHz, Leeson estimate (stretch) | at most -110 dBc/Hz | -117.3 dBc/Hz | -117.5 dBc/Hz | -116.6 dBc/Hz | | extracted |
| Sequencer testbench failures | 0 | 0 | | | | logic |
| Outputs unknown after reset, RTL and netlist | 0 | 0 | | | | logic |
| Router, antenna and DRC violations | 0 | 0 | | | | logic |
| Worst setup slack, slow and fast, 5% derate | at least 0 | 9.17 ns | | | | logic |
| Worst hold slack, slow and fast, 5% derate | at least 0 | 1.16 ns | | | | logic |

The project's own rows, from the same run:

| Project row | Limit | tt | ss | ff | Source |
|---|---|---|---|---|---|
| Tail Vds - Vdsat, code 7 | at least 0 | 0.245 V | 0.043 V | 0.509 V | schematic |
| Loop gain (gm_n + gm_p) Rp/2, code 7 | at least 2 | 2.11 | 2.12 | 1.94, open | schematic |
| VBN | 0.2 to 0.4 V | 0.290 V | 0.297 V | 0.281 V | schematic |
| VDD - VBP | 0.2 to 0.4 V | 0.306 V | 0.325 V | 0.285 V | schematic |
| DET with the core running, and idle | 1 and 0 | 1, 0 | 1, 0 | 1, 0 | extracted |
| Least Vds - Vdsat of the detector's sinks | at least 0 | 0.246 V | 0.288 V | 0.178 V | extracted |
| Three starts wake, one driven into the wrong sense | 1 | 1 | 1 | 1 | extracted |
| ENABLE to READY, worst of the three starts | at most 500 ns | 249.7 ns | 281.1 ns | 249.7 ns | extracted |
| Quadrature error at READY, worst of the three | at most 3 deg | 1.23 deg | 0.57 deg | 1.14 deg | extracted |

The loop gain at ff stays below the project's target of 2, and two more cases
are open (the body bias at the crossing of ff devices with high resistors, and
154 nA of power-down current at ss, where no row applies). The crossings of the
specification's ranges are recorded in the project's crossings notes.

## Wake-up

ENABLE releases the sequencer's reset through two flip-flops. BIAS_EN and
DET_EN then rise together, and the tail mirror's gate ramps through an RC over
about 100 ns. The sequencer ignores DET for two REF cycles while the
detector's hold and replica nodes fall from VDD, then raises READY after two
detections in a row and turns the detector and comparator off. If no second
detection comes within 64 REF cycles (2 us) of the release, TIMEOUT rises
instead. ENABLE low stops REF at the input gate, resets the sequencer, opens
IBIAS, pulls the tank outputs and tails to VDD and turns the body bias off.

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

The two cores are mirror images about the coupling capacitors on the axis,
with the inverted I-to-Q crossing on the body side and an equal dummy
crossing on the I side. Each NMOS sits in its own p-well in deep n-well and
each PMOS in its own n-well, with guard rings and poly dummies.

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
| Model frequency | 2.3648 GHz | 2.3248 GHz | 2.3984 GHz |
| Transistor frequency, 160 to 200 ns | 2.3622 GHz | 2.3218 GHz | 2.3963 GHz |
| Transistor drift against 120 to 160 ns | -0.020% | -0.022% | -0.014% |
| m | 0.153 | 0.154 | 0.146 |
| phi | -22.6 deg | -23.9 deg | -23.1 deg |
| Q | 9.62 | 9.46 | 9.76 |
| Running swing, differential peak | 0.605 V | 0.571 V | 0.618 V |
| Small-signal loop gain, core and loads | 3.94 | 4.04 | 3.52 |
| Supply current, running | 3.59 mA | 3.47 mA | 3.68 mA |
| Supply current, power-down (qvco, bias, detector) | 0.61 nA | 0.50 nA | 2.80 nA |
| Tail rise time constant | 85.6 ns | 95.4 ns | 75.2 ns |

The model sits 0.09 to 0.13% above the transistors. The driven fit holds the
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
