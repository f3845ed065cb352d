# Intaq

Intaq is a 2.4 GHz quadrature LO core for the radio of a duty-cycled wearable
sensor chip, on SKY130. Two complementary cross-coupled LC cores run from one
supply, and each core's outputs drive the bodies of the other core's pair
through MIM capacitors, so no coupling transistor takes current from the
tanks. A tail mirror with power-down, a switched MIM bank with a MOS varactor,
a peak detector with a StrongARM comparator and a small SystemVerilog
sequencer bring the core up from power-down and raise READY.

```
            VTUNE   CODE[2:0]
              |        |
  +-----------+--------+-----------+      L 3.0 nH, Q 10 (top level)
  |  qvco     |        |           |        |            |
  |   lc_pair I + cap_bank I  <----+--  IP, IN         QP, QN  --+
  |        bodies <-- Cc, Rs, Rb <-- Q outputs                   |
  |   lc_pair Q + cap_bank Q                                     |
  |        bodies <-- Cc, Rs, Rb <-- I outputs, inverted         |
  +------^-------------^-------------------------------------+---+
         | tails       | vbn, vbp                           | IP IN QP QN
  +------+-------------+--+      +-----------+     +--------v-----+
  | bias (mirror, body    |      | detector  |---->| comparator   |--> DET
  | bias, power-down)     |      | 4 phases  |     | StrongARM    |
  +--^----------^---------+      +-----^-----+     +--^-----------+
   IBIAS     BIAS_EN                 DET_EN          REF gated, DET_EN
                 ^                     ^               |
                 +------ sequencer (SystemVerilog) <---+--- ENABLE, RST_N, REF
                                 |
                              READY, TIMEOUT
```

## Results

All figures below come from one run of `.ci/run` on a clean clone of
revision 6b93925 with an empty HOME (37.7 minutes on 8 cores). The datasheet
(`doc/datasheet.md`) gives every row at each corner from the same run, with
its curves and the limits of the models. Every testbench simulates the
extracted qvco core with the schematic bias, detector and comparator, except
the coupling run, which drives one schematic lc_pair and is not part of that
run. signoff labels every row of `signoff/intaq.toml` "on the schematic"
because those other blocks are not drawn, while the qvco in each deck is
Magic's extraction. The typical column is tt, 1.8 V, 27 C. The worst column is
the worst of tt, ss (1.7 V, 0 C, res and cap high) and ff (1.9 V, 70 C, res
and cap low), or of the ten fixed-seed mismatch samples at tt and ss where the
row asks for them.

| Figure | Testbench | tt | Worst | Limit |
|---|---|---|---|---|
| Lowest frequency over codes and tuning | tune | 2.191 GHz | 2.242 GHz (ff) | at most 2.36 GHz |
| Highest frequency over codes and tuning | tune | 2.679 GHz | 2.641 GHz (ss) | at least 2.52 GHz |
| Least overlap of adjacent codes | tune | 49.0 MHz | 39.0 MHz (ss) | at least 0 |
| Points with Q not lagging I (sense runs) | tune | 0 | 0 | 0 |
| Quadrature error, worst code | quad | 0.17 deg | 0.17 deg (ss) | at most 3 deg |
| Quadrature error under mismatch, worst of ten samples | quad | 1.22 deg (sample 5) | 1.22 deg (tt, sample 5; ss 1.15) | at most 5 deg |
| Codes with Q not lagging I under mismatch | quad | 0 | 0 | 0 |
| Differential swing, least code | quad | | 1269 mVpp (ss) | at least 400 mVpp |
| I/Q amplitude imbalance | quad | 0.19% | 0.25% (ss) | at most 3% (stretch) |
| Bulk junction current, share of the tail | quad | 0.00002% | 0.002% (ff) | at most 1% |
| Largest Vgs, Vgd or Vds in qvco, code 0 | quad | 1.38 V | 1.38 V (ss) | at most 1.95 V |
| NMOS body forward bias in qvco, code 0 | quad | 0.036 V | 0.20 V (ss) | at most 0.3 V |
| Whole circuit wakes with READY and no TIMEOUT | wake | 1 | 1 | 1 |
| ENABLE to READY | wake | 249.5 ns | 280.8 ns (ss) | at most 500 ns |
| Quadrature error at READY | wake | 0.06 deg | 0.60 deg (ss) | at most 3 deg |
| Peak junction current over the wake-up run | wake | 0.001% | 0.015% (ff) | at most 1% |
| Body conduction against the VBN and VBP currents | wake | 0.071% | 0.16% (ss) | printed, no row |
| Largest Vgs, Vgd or Vds in qvco, whole run | wake | 1.81 V | 1.92 V (ff) | at most 1.95 V |
| NMOS body forward bias in qvco, whole run | wake | 0.099 V | 0.15 V (ss) | at most 0.3 V |
| PMOS body forward bias in qvco, whole run | wake | 0.50 V | 0.54 V (ss) | printed, no row |
| PMOS body reverse bias in qvco, whole run | wake | 1.90 V | 2.02 V (ff), open | printed, no row |
| Supply current, running | wake | 3.58 mA | | at most 4.5 mA at tt |
| Wrong-sense drive leaves Q leading I (lag at its end) | wake_sense | 1 (269.2 deg) | 1 (269.9 deg, ff) | 1 |
| Three starts wake with READY, order I+, Q+, I-, Q- | wake_sense | 1 | 1 | 1 |
| ENABLE to READY, worst of the three starts | wake_sense | 249.7 ns | 281.1 ns (ss) | at most 500 ns |
| Quadrature error at READY, worst of the three starts | wake_sense | 0.29 deg | 1.54 deg (ss) | at most 3 deg |
| Supply current, power-down | sleep | 7.2 nA | 45.4 nA (ff); 8.3 nA at ss | at most 200 nA |
| Nodes whose power-down level depends on the start | sleep | 0 | 0 | 0 |
| Phase noise at 1 MHz, Leeson estimate | noise | -117.7 dBc/Hz | -117.0 dBc/Hz (ff) | at most -110 (stretch) |
| DET running and idle, at 1.7 and 1.9 V | detect | 1, 0 | 1, 0 | 1, 0 |
| Hold minus replica, idle, at 1.7 and 1.9 V | detect | -30.6, -31.9 mV | -28.3 mV (ff, 1.7 V) | printed, against the offset |
| Detector sink Vds - Vdsat | detect | 0.20 V | 0.13 V (ff, 1.9 V) | at least 0 |
| Comparator offset, 3 sigma of 20 samples | detect_offset | 5.5 mV | 5.1 mV (ss) | within 10 mV |
| Tail Vds - Vdsat, code 7 | startup | 0.24 V | 0.027 V (ss) | at least 0 |
| Loop gain (gm_n + gm_p) Rp/2, code 7 | startup | 2.03 | 1.89 (ff) | at least 2, open |
| VBN | startup | 0.292 V | 0.276 V (ss), 0.309 V (ff) | 0.2 to 0.4 V |
| VDD - VBP | startup | 0.298 V | 0.281 V (ss), 0.314 V (ff) | 0.2 to 0.4 V |
| Quadrature error of qvco alone, code 4 | core (`signoff/qvco.toml`) | 0.107 deg | 0.107 deg (tt) | at most 3 deg |
| Model frequency against the transistors, code 4 (model) | model | 0.164% | 0.172% (ss) | at most 0.5% |
| Sequencer testbench failures, outputs unknown after reset | sequencer | 0, 0 | | 0, 0 |
| Router, antenna and DRC violations of the sequencer | flow | 0 | | 0 |
| Worst setup and hold slack, slow and fast, 5% derate | flow | 9.17 ns, 1.16 ns | | at least 0 |

The startup testbench opens the cross-coupled gates of the extracted qvco
behind probe sources and reads the pair's gm and the loaded tank at
resonance from small-signal injections, so its rows judge the drawn core. The
loop gain at ff stays below the project's target of 2 and is listed in
`signoff/pending`, with three cases that no row judges: the bias cell's IBIAS
switch beyond 1.95 V when the IBIAS pin is left open, the bank's PMOS body
reverse bias when every CODE bit falls in power-down, and the detector's source
followers beyond 1.95 V from gate to source while the LO runs after READY. The
device-voltage rows read qvco alone, and the detector's and comparator's
devices are not judged.

The output common mode, read from the quad testbench's waveforms of the same
run (mean of each pair over its last 10 ns, every code), is 1.20 to 1.24 V at
tt, 0.99 to 1.05 V at ss and 1.44 V at ff. Over the crossings of
`make crossings` it stays within 0.99 to 1.44 V.

The crossings of the specification's ranges (ss and ff at the other supply and
temperature, and passives against transistors) are recorded in
`doc/crossings.rst`.

## The drawn core

`layout/qvco.tcl` draws qvco in Magic: the lc_pair and cap_bank cells, one
core cell holding both, the coupling cell with the eight MIMs and their Rs and
Rb, and the top cell that places the I core above the coupling cell and the Q
core below it. Each NMOS sits in its own p-well in deep n-well and each PMOS
in its own n-well, with guard rings and floating poly dummies at the ends of
every finger row. `make layout` builds it under `build/layout`, and
`signoff/qvco.toml` checks DRC, LVS and the short `core` testbench on its
extraction.

A quadrature pair is balanced only under the rotation IP to QP to IN to QN to
IP, with each body, coupling and bank node following its device, so the
layout is drawn for that symmetry rather than for a mirror image of one core.
Each core is symmetric about its own P/N axis, with its body, bias and
coupling routes. In the coupling cell the MIMs of each half hang on that half's
tank and drive the other core's bodies, the inverted I-to-Q crossing and a
dummy crossing on the I side use the same four tracks with only their vias
different, and VSS walls and guard tracks part the routes bound for the two
cores. A metal3 VSS strip and a metal4 strip above it run along the axis
between the two MIM rows. Every pair device carries a dummy of its gate wire
on its other strap, and each bank bit's A and B bias lines run to the same
height.

![qvco layout](doc/qvco_layout.png)

The plot is made from the built layout by `make layout-plot`
(`scripts/layout_png.py`). `make rotation-table` prints the extracted
capacitance table under the rotation (`scripts/rotation_table.py`): for every
capacitance it finds the orbit of its net pair under the rotation and prints
the spread of that orbit, and it lists every capacitance between an I-core net
and a Q-core net. From the pex netlist of the CI run above
(`build/signoff/qvco/netlists/qvco.spice`), the largest spreads are:

| Orbit under the rotation | Values | Spread |
|---|---|---|
| KPIN, KPQN, KPIP, KPQP to VSS | 16.770, 16.626, 16.770, 16.626 fF | 0.144 fF |
| KNIN, KNQN, KNIP, KNQP to VSS | 17.721, 17.584, 17.721, 17.584 fF | 0.136 fF |
| KNIN-KPIN, KNQN-KPQN, KNIP-KPIP, KNQP-KPQP | 8.670, 8.778, 8.651, 8.759 fF | 0.127 fF |
| bank bit 1 A and B nodes to VSS, both cores | 8.621, 8.621, 8.540, 8.540 fF | 0.081 fF |
| IN, QN, IP, QP to VSS | 38.001, 37.990, 38.069, 38.058 fF | 0.079 fF |
| KPIN-KPQP, KPIN-KPQN, KPIP-KPQN, KPIP-KPQP | 0.054, 0, 0.054, 0 fF | 0.054 fF |

K names a coupling node, between a coupling MIM and its Rs. No orbit of the
body nets (BN, BP) reaches 0.042 fF. Between an I-core net and a Q-core net the
only capacitances above 0.05 fF are the eight coupling MIMs themselves
(35.97 fF each, all equal) and KPIN-KPQP and KPIP-KPQN at 0.054 fF, whose
rotated partners KPIN-KPQN and KPIP-KPQP are absent. The quad testbench reads
its quadrature error from the I and Q zero crossings of the whole circuit
with this extracted qvco, at each code, after a kick toward the wanted sense:
0.17, 0.17 and 0.12 deg at tt, ss and ff in the CI run, against 1.35, 1.06 and
1.46 deg for the mirror-drawn core of revision 32c77c8.

The coupling testbench drives one coupling branch into a biased lc_pair
(schematic, tt, `signoff sim signoff/intaq.toml coupling --corner tt` on
revision 7bb3b29, which has the same coupling and pair). It reads m = 0.157
with the coupling current lagging the ideal by 52.0 degrees, against 0.069 at
69 degrees in the first cut. The sensitivity run on the extracted core of that
revision, before the redraw, read -0.41 deg per fF added on IP and -0.041 deg
per fF on the body BNIP. Neither runs in CI, as no row uses them.

## Real-number model

`model/intaq_model.sv` gives frequency against CODE and VTUNE, the amplitude
envelope, the I and Q outputs, power-down and the supply current for chip
simulations. The model testbench fits it at each corner on driven copies of
the extracted qvco with all its tank loads (`scripts/model_fit.py`), runs it
in Icarus, and compares it with the whole transistor core through the top
level at code 4, which the fit never reads. The model reads 0.164%, 0.172% and
0.127% above the transistors at tt, ss and ff (CI run of 6b93925). The
datasheet gives its equations, its fitted figures and its limits.

## Ports

| Port | Direction | Level | Notes |
|---|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V | one supply for every block |
| IBIAS | input | 50 uA into the pin | opened by a series switch in power-down |
| REF | input | 32 MHz, CMOS | stopped at the input gate while ENABLE is low |
| ENABLE | input | CMOS | low holds the sequencer in reset and powers the core down |
| RST_N | input | CMOS, active low | asynchronous assert, synchronous release |
| CODE[2:0] | input | CMOS, static | band code, 7 is the lowest band |
| VTUNE | input | 0.2 to 1.5 V | varactor well |
| IP, IN, QP, QN | output | common mode 0.99 to 1.44 V over the corners | each drives the gates of one mixer switch pair, whose switches never turn off (see the datasheet) |
| READY | output | CMOS | high once two detections in a row were seen |
| TIMEOUT | output | CMOS | high if no amplitude was seen 64 REF cycles after release |

## Running it

The project needs `signoff`, the sign-off command installed on the machine,
together with ngspice, xschem, Magic, Yosys and Icarus Verilog. Only a verdict
of SIGNOFF PASS from `signoff run` counts as signed off.

On a fresh machine, each of these commands does its own set-up (Python
packages, schematic netlists and the synthesised sequencer):

```
make wake       # the main job: whole-circuit wake-up testbench at tt
make test       # the tests of the project's own measurement and netlist code
make sequencer  # the sequencer testbench around the model, and the reset tests
```

`make sequencer` runs `verif/sequencer.sh`, which prints `failures` (failed
checks of the testbench around the real-number model) and `unknown_outputs`
(outputs left unknown by reset, counted on the RTL and on the synthesised
netlist with the kit's cell models, and added). The model's parameter file is
named in that script only.

`make signoff` runs `signoff run signoff/intaq.toml`, which simulates every
testbench at tt, ss and ff with the mismatch samples and holds each figure to
the specification. `.ci/run` builds everything, runs the tests and then
`signoff run` on each configuration in `signoff/` (the whole circuit, and the
drawn core alone). That run of revision 6b93925 on a clean clone with an empty
HOME took 37.7 minutes on 8 cores, of which 24.6 minutes were the testbenches
and 12.2 minutes the three planted faults of `signoff/intaq.toml`, and gave
the figures of the table above. By the times of their output files in that
run, with eight runs sharing the cores, the longest single ngspice runs were
the tune testbench at ff (5.5 minutes), the wake-up testbench at ff (4.1
minutes) and the wrong-sense testbench at ff (3.8 minutes). The model
testbench runs ten ngspice decks one after another at each corner, which took
5.7 minutes at tt.

`make crossings` runs each block's shortest testbench at the crossings of the
specification's ranges (`crossings/crossings.toml`), outside CI. Use `make -j5
crossings` to run the five corners side by side.

`make flow` places and routes the sequencer through the kit's stock
OpenROAD-flow-scripts (`$FLOW_HOME`, platform sky130hd) under `build/flow`,
in about a minute and a half on two cores. It prints the count of router,
antenna and KLayout DRC violations and the worst setup and hold slack over the
slow (ss, 1.60 V, -40 C) and fast (ff, 1.95 V, -40 C) cell libraries.

## Layout of the project

| Path | Contents |
|---|---|
| `xschem/` | leaf cells: qvco (with lc_pair and cap_bank), bias, detector, comparator |
| `layout/qvco.tcl` | the drawn qvco core, as a Magic script |
| `spice/intaq.spice` | top level with the tank inductors and the input gates |
| `rtl/sequencer.sv` | wake-up sequencer |
| `verif/` | sequencer testbench around the model, the reset test and the script that runs both |
| `model/` | real-number model of the analog core, its sweep and the parameters fitted at tt |
| `scripts/model_fit.py`, `scripts/model_bench.py` | the model testbench: fit on driven qvco runs, model run and transistor comparison |
| `syn/`, `scripts/cells_to_spice.py` | synthesis to kit cells and the SPICE netlist of the result |
| `flow/`, `scripts/flow_figures.py` | the sequencer through the stock OpenROAD flow, and its figures |
| `benches/` | ngspice testbenches and the common surroundings |
| `scripts/lo_measure.py` | quadrature, band and wake-up figures from the testbench waveforms |
| `scripts/startup_loop.py` | the startup testbench: loop gain, tail margin and body bias of the extracted core, its pair gates opened behind probe sources |
| `scripts/device_voltages.py` | largest terminal voltages and body biases of every MOS device of qvco and bias, from the quad and wake runs |
| `scripts/rotation_table.py` | the extracted capacitance table under the quadrature rotation (`make rotation-table`) |
| `signoff/` | configurations, locked limits and the pending list |
| `crossings/` | corners at the crossings of the specification's ranges |
| `tests/` | tests of the project's scripts, and the planted faults in `tests/faults/` |
| `doc/` | datasheet and its plots, design review table, design failures, crossings |
| `scripts/datasheet_plots.py` | the datasheet's plots from a sign-off run (`make datasheet-plots`) |
