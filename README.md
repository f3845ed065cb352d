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
revision d302948 with an empty HOME (32 minutes on 8 cores). The datasheet
(`doc/datasheet.md`) gives every row at each corner from the same run, with
its curves and the limits of the models. Every testbench
simulates the extracted qvco core with the schematic bias, detector and
comparator, except startup and coupling, which build one core from the
schematic lc_pair and cap_bank (marked schematic). signoff labels every row of
`signoff/intaq.toml` "on the schematic" because those other blocks are not
drawn, while the qvco in each deck is Magic's extraction. The typical column
is tt, 1.8 V, 27 C. The worst column is the worst of tt, ss (1.7 V, 0 C, res
and cap high) and ff (1.9 V, 70 C, res and cap low), or of the ten fixed-seed
mismatch samples at tt and ss where the row asks for them.

| Figure | Testbench | tt | Worst | Limit |
|---|---|---|---|---|
| Lowest frequency over codes and tuning | tune | 2.200 GHz | 2.253 GHz (ff) | at most 2.36 GHz |
| Highest frequency over codes and tuning | tune | 2.712 GHz | 2.671 GHz (ss) | at least 2.52 GHz |
| Least overlap of adjacent codes | tune | 51.8 MHz | 41.6 MHz (ss) | at least 0 |
| Points with Q not lagging I (sense runs) | tune | 0 | 0 | 0 |
| Quadrature error, worst code | quad | 1.35 deg | 1.46 deg (ff) | at most 3 deg |
| Quadrature error under mismatch, worst of ten samples | quad | 2.48 deg (sample 1) | 2.48 deg (tt, sample 1; ss 2.15) | at most 5 deg |
| Codes with Q not lagging I under mismatch | quad | 0 | 0 | 0 |
| Slowest departure from the wrong sense | quad, tune | 8.71 deg/ns | 8.71 deg/ns (tune, tt) | at least 1 deg/ns |
| Differential swing, least code | quad | 1263 mVpp | 1212 mVpp (ss) | at least 400 mVpp |
| I/Q amplitude imbalance | quad | 0.55% | 0.59% (ff) | at most 3% (stretch) |
| Bulk junction current, share of the tail | quad | 0.00003% | 0.001% (ff) | at most 1% |
| Whole circuit wakes with READY and no TIMEOUT | wake | 1 | 1 | 1 |
| ENABLE to READY | wake | 249.5 ns | 280.8 ns (ss) | at most 500 ns |
| Quadrature error at READY | wake | 0.96 deg | 1.17 deg (ff) | at most 3 deg |
| Peak junction current over the wake-up run | wake | 0.0002% | 0.002% (ff) | at most 1% |
| Body conduction against the VBN and VBP currents | wake | 0.096% | 0.21% (ss) | printed, no row |
| Supply current, running | wake | 3.56 mA | | at most 4.5 mA at tt |
| Wrong-sense drive leaves Q leading I (lag at its end) | wake_sense | 1 (269.6 deg) | 1 (270.0 deg, ss) | 1 |
| Three starts wake with READY, order I+, Q+, I-, Q- | wake_sense | 1 | 1 | 1 |
| ENABLE to READY, worst of the three starts | wake_sense | 249.7 ns | 281.1 ns (ss) | at most 500 ns |
| Quadrature error at READY, worst of the three starts | wake_sense | 1.23 deg | 1.23 deg (tt) | at most 3 deg |
| Supply current, power-down | sleep | 7.2 nA | 45.2 nA at ff (154 nA at ss, not judged) | at most 200 nA at ff |
| Nodes whose power-down level depends on the start | sleep | 0 | 0 | 0 |
| Phase noise at 1 MHz, Leeson estimate | noise | -117.3 dBc/Hz | -116.6 dBc/Hz (ff) | at most -110 (stretch) |
| Detector and comparator: DET running, idle, sink margin | detect | 1, 0, 0.25 V | 1, 0, 0.18 V (ff) | 1, 0, at least 0 |
| Tail Vds - Vdsat, code 7 (schematic) | startup | 0.24 V | 0.043 V (ss) | at least 0 |
| Loop gain (gm_n + gm_p) Rp/2, code 7 (schematic) | startup | 2.11 | 1.94 (ff) | at least 2, open |
| VBN (schematic) | startup | 0.290 V | 0.281 V (ff), 0.297 V (ss) | 0.2 to 0.4 V |
| VDD - VBP (schematic) | startup | 0.306 V | 0.285 V (ff), 0.325 V (ss) | 0.2 to 0.4 V |
| Quadrature error of qvco alone, code 4 | core (`signoff/qvco.toml`) | 0.97 deg | 1.24 deg (ff) | at most 3 deg |
| Model frequency against the transistors, code 4 (model) | model | 0.109% | 0.129% (ss) | at most 0.5% |
| Sequencer testbench failures, outputs unknown after reset | sequencer | 0, 0 | | 0, 0 |
| Router, antenna and DRC violations of the sequencer | flow | 0 | | 0 |
| Worst setup and hold slack, slow and fast, 5% derate | flow | 9.17 ns, 1.16 ns | | at least 0 |

The crossings of the specification's ranges (ss and ff at the other supply and
temperature, and passives against transistors) are recorded in
`doc/crossings.rst`.

## The drawn core

`layout/qvco.tcl` draws qvco in Magic: the lc_pair and cap_bank cells, one
core cell holding both, the coupling cell with the eight MIMs and their Rs and
Rb, and the top cell that places the core cell twice, mirrored about the
coupling cell. Each NMOS sits in its own p-well in deep n-well and each PMOS
in its own n-well, with guard rings and floating poly dummies at the ends of
every finger row. The inverted I-to-Q crossing lies on the body side of the
coupling capacitors, with an equal dummy crossing on the I side, and a VSS
strip on metal3 runs along the axis between the I and Q tank plates. `make
layout` builds it under `build/layout`, and `signoff/qvco.toml` checks DRC,
LVS and the short `core` testbench on its extraction.

![qvco layout](doc/qvco_layout.png)

The plot is made from the built layout by `make layout-plot`
(`scripts/layout_png.py`). Extracted capacitance of the matched nets, from the
`pex` check of the same run, against an aim of 0.6 fF between the cores:

| Net pair | I core | Q core | Difference |
|---|---|---|---|
| IP / QP | 277.77 fF | 278.13 fF | -0.35 fF |
| IN / QN | 277.96 fF | 277.61 fF | +0.35 fF |
| BNIP / BNQP | 64.19 fF | 64.24 fF | -0.04 fF |
| BNIN / BNQN | 63.59 fF | 63.65 fF | -0.07 fF |
| BPIP / BPQP | 77.35 fF | 77.75 fF | -0.40 fF |
| BPIN / BPQN | 79.35 fF | 79.51 fF | -0.16 fF |

The direct capacitance between IP and QP (and between IN and QN) is 0.013 fF
with the axis strip, against 1.35 fF without it.

The coupling testbench drives one coupling branch into a biased lc_pair
(schematic, tt, `signoff sim signoff/intaq.toml coupling --corner tt` on
revision 7bb3b29, which has the same coupling and pair). It reads m = 0.157
with the coupling current lagging the ideal by 52.0 degrees, against 0.069 at
69 degrees in the first cut. The sensitivity run on the extracted core at tt
(`signoff sim signoff/intaq.toml sensitivity --corner tt`, revision 7bb3b29,
whose core extracts to the same netlist) reads -0.41 deg per fF added on IP
and -0.041 deg per fF on the body BNIP. The tank and body differences above
therefore account for about 0.15 degrees of the 1.35 degrees that the quad
testbench reads at tt. The rest is not traced to a difference in capacitance:
the tank-to-body and body-to-body capacitances of the two cores also agree
within 0.3 fF, and the schematic netlist reads 0.07 degrees (`signoff sim
signoff/intaq.toml quad --corner tt --schematic --samples 0`, revision
80b0a04). The quadrature error on the extracted core stays within the 1.5
degree target at tt, ss and ff but reaches 2.0 degrees at the crossing
ff_cold_high.

## Real-number model

`model/intaq_model.sv` gives frequency against CODE and VTUNE, the amplitude
envelope, the I and Q outputs, power-down and the supply current for chip
simulations. The model testbench fits it at each corner on driven copies of
the extracted qvco with all its tank loads (`scripts/model_fit.py`), runs it
in Icarus, and compares it with the whole transistor core through the top
level at code 4, which the fit never reads. The model reads 0.109%, 0.129% and
0.088% above the transistors at tt, ss and ff (CI run of d302948). The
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
| IP, IN, QP, QN | output | about VDD/2 | each drives one mixer switch pair |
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
drawn core alone). That run of revision d302948 on a clean clone with an empty
HOME took 32 minutes on 8 cores, of which 21 minutes were the testbenches and
10 minutes the three planted faults of `signoff/intaq.toml`, and gave the
figures of the table above. No single ngspice run reaches 10 CPU minutes: the
longest, the wake-up and wrong-sense testbenches at ff, took 4.3 and 4.0 CPU
minutes when run alone (revision 80b0a04). The model testbench runs ten
ngspice decks one after another at each corner, which took 6.0 minutes at tt
in that run.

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
| `signoff/` | configurations, locked limits and the pending list |
| `crossings/` | corners at the crossings of the specification's ranges |
| `tests/` | tests of the project's scripts, and the planted faults in `tests/faults/` |
| `doc/` | datasheet and its plots, design review table, design failures, crossings |
| `scripts/datasheet_plots.py` | the datasheet's plots from a sign-off run (`make datasheet-plots`) |
