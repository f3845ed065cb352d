Design review
=============

The plan was reviewed before any design work by reading and hand calculation
against the specification. Each fault below came with a failing case. The
architecture carries every fix, and no limit was eased. The last column names
the testbench, row or run that covers the fault, and the status says whether
that cover exists in the project today.

Findings on the plan
--------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 26 22 8

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - A model fitted on bank, varactor, pairs and inductor alone misses the
       1.0 to 1.7% rise of coupled cores above the tanks' resonance and the
       loads of the coupling branches, detector and mixers, so the model row
       fails at every corner and the CODE-reversal fault cannot be caught.
     - blocks a row
     - Fit every tank load, and fit m and phi from one coupling branch driven
       into a biased lc_pair. The model solves the coupled tanks.
     - model bench at tt, ss and ff, mid code, with unit tests of the model
     - open (model not built)
   * - 2
     - The MIM corner spread was taken as 11%. With the edge term and the
       junctions the band moves -5.3% at ss and +5.8% at ff, so fmin at ff
       lands at or above 2.36 GHz.
     - blocks a row
     - Band at tt set to 2.20 to 2.70 GHz, varactor about 5%, overlap of 40%
       of a step.
     - tune bench at every corner (coverage and overlap rows), crossings run
     - covered: tune rows met on the extracted core at tt, ss and ff
       (CI run of 6b93925: fmin 2.242 GHz at ff, fmax 2.641 GHz at ss), and
       at the five crossings (fmin 2.112 to 2.262 GHz, fmax 2.588 to
       2.732 GHz, make crossings on revision 1d63895)
   * - 3
     - At 0.7 mA a device the loop gain at tt was 0.9 to 1.3, and at ss,
       1.7 V, 0 C the pairs needed 1.60 to 1.77 V, so the tail fell into
       triode and swing and start-up were lost.
     - blocks rows
     - 3.0 nH inductor, 1.0 mA a core, pairs near moderate inversion, tail
       Vdsat near 0.1 V, loop gain of 2 or more at ss.
     - startup bench (rows startup_tail_margin and startup_loop_gain), wake and
       quad benches at ss
     - open: loop gain 1.89 at ff on the extracted core, 2.03 and 2.01 at tt
       and ss (CI run of 6b93925)
   * - 4
     - 0.14% of core-to-core mismatch gives 3 to 4 degrees, not the 1.5 booked,
       and the mismatch row then fails one sample in 20.
     - blocks a row
     - Mismatch target 0.05% (1.4 fF), m of 0.2 or more, the crossing of the
       inverted path on the body side, sensitivity measured.
     - sensitivity run (2 fF on one tank node, degrees per femtofarad), quad
       bench with mismatch, extracted quad bench
     - covered: sensitivity run on the extracted core at tt before the
       redraw of finding 24, -0.41 deg/fF on a tank node (revision 7bb3b29),
       and quadrature_mismatch on the extracted core, worst 1.22 deg of twenty
       samples at tt and ss (CI run of 6b93925)
   * - 5
     - REF kept clocking the sequencer in power-down, and two flip-flops alone
       draw more than 200 nA at ff. Logic in co-simulation draws no current.
     - blocks a row
     - ENABLE low stops REF at the input gate and holds the sequencer in
       reset.
     - sleep bench at ff with REF running and the synthesised sequencer as
       the kit's cell netlists
     - covered
   * - 6
     - In power-down the IBIAS pin was pulled to VSS, so the bench's 50 uA
       flowed into the switch.
     - blocks a row
     - A series switch opens IBIAS in power-down, and every bench feeds IBIAS
       from a pfet_01v8 source on VDD.
     - sleep bench from both starts, wake bench at every corner
     - covered
   * - 7
     - In power-down the hold and replica nodes, the StrongARM tail and the SR
       latch kept their start state, so a stale DET gave READY soon after a
       second enable.
     - blocks a row
     - While DET_EN is low those nodes are pulled to VDD and the latch is held
       at no detection. DET is ignored for two REF cycles after DET_EN.
     - sleep bench comparing these nodes from both starts, second wake-up after
       1 us of power-down and a wake-up with IBIAS open in the wake bench
     - covered
   * - 8
     - Diodes hung straight from the outputs put hold and replica at 0.0 to
       0.3 V at ss, 0 C, so the bleed sinks were in triode.
     - risks rows
     - The detector takes the outputs through small MIMs with the diode gates
       biased by res_high_po, so hold and replica sit near 0.5 V.
     - detect bench with the core running at code 7 (rows detect_running,
       detect_idle, detect_sink_margin)
     - covered
   * - 9
     - A fast tail turn-on pulls the PMOS bodies down through Cc as the tank
       common mode falls, so the junctions conduct 1 to 13% of the tail at ff.
     - risks a row
     - Tail current ramps over 30 ns or more.
     - peak junction current over the whole wake bench (row junction_wakeup)
     - covered
   * - 10
     - CI was counted at 160 CPU minutes. With the faults and the layout's own
       configuration it is 170 to 200.
     - risks CI time
     - The drawn core's configuration carries one short row, faults aim at
       short benches, and no run exceeds 10 CPU minutes.
     - CI time of each configuration, recorded in the README
     - 37.7 minutes on 8 cores, of which 12.2 minutes were the planted
       faults (CI run of 6b93925); by their output files' times the longest
       single run, the tune testbench at ff, took 5.5 minutes with eight runs
       sharing the cores

Cases from a second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 24 8

   * - #
     - Failing case
     - Fix
     - Test or run
     - Status
   * - 11
     - The specification judges coverage, quadrature error and swing on the
       extracted core, but a plan that runs tune and quad on schematics alone
       would release a core whose crossing wire adds 4 fF to one tank and costs
       3 to 7 degrees.
     - The drawn core's configuration (kind analog) must run the tune and quad
       benches on the extracted qvco at every corner, with the coverage,
       quadrature and swing rows.
     - every testbench of ``signoff/intaq.toml`` on the extracted qvco, and
       the core testbench in ``signoff/qvco.toml``
     - covered: quad and tune rows met on the extracted core at tt, ss and ff
       (CI run of 6b93925)
   * - 12
     - With no oscillation the hold and replica nodes settle together, so the
       comparator's own offset decides DET, and in about half of the parts
       READY rises with no LO.
     - A deliberate hold-to-replica offset, above the total mismatch and below
       the rise of the hold node at 400 mVpp.
     - wake bench pieces with IBIAS open and with the tanks damped, which must
       end in TIMEOUT without READY (wake.function), and the detect bench's
       decision_idle row
     - covered

Cases from the review of the first cut
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 24 8

   * - #
     - Failing case
     - Fix
     - Test or run
     - Status
   * - 13
     - The quad testbench kicked every code toward the wanted sense, so
       sense_mismatch read 0 in every sample and could not fail. Kicked toward
       the wrong sense, code 2 still lagged by 129 degrees after 52 ns at tt,
       so no fixed window tells a slow recovery from a held wrong sense.
     - Each code and tuning point gets a second, 14 ns run started about 30
       degrees off the wrong sense. It counts as wrong sense unless the lag
       moves away from 270 degrees at 1 deg/ns or faster after the first 3 ns.
       The quadrature error comes from the settled wanted-sense run.
     - quad and tune testbenches (rows sense and sense_mismatch), departure
       tests in ``tests/test_lo_measure.py``
     - covered: slowest departure 8.2 deg/ns over all codes, tuning ends,
       corners and samples, no point in the wrong sense (CI run of 6b93925)
   * - 14
     - READY follows amplitude alone, and a start in the wrong sense decays
       slowly, so a wake-up could raise READY with Q leading I.
     - None needed in the circuit. The wake_sense testbench drives the wrong
       mode into both tanks from BIAS_EN until 4 ns after the loop gain
       passes 1, which a kick train finds in a first wake-up of the same
       transient, then lets the sequencer run to READY. A third wake-up
       starts from another noise seed.
     - wake_sense testbench, rows wake_sense_driven, wake_sense_function,
       wake_sense_phase and wake_sense_time at tt, ss and ff
     - covered: the drive leaves Q leading I (lag 269.2, 269.9 and 269.9 deg
       at tt, ss and ff), and READY follows within 281.1 ns with at most 1.54
       deg of error (CI run of 6b93925)
   * - 15
     - ENABLE is asynchronous to REF, so a rise while REF is high gave the
       synchroniser a runt CLK pulse, and DET_EN cut STROBE's first and last
       pulses.
     - The and2 on ENABLE stops REF in power-down. A dlclkp behind it, with
       GATE driven by ENABLE through two dlygate4sd1 in series, longer than
       the and2 (see finding 26), makes CLK. STROBE comes from a dlclkp on CLK gated by DET_EN.
     - wake testbench with ENABLE rising while REF is high (first wake-up) and
       while it is low (second), sleep testbench with REF running at ff
     - covered: both wake-ups reach READY at tt, ss and ff, and the
       power-down current is 45.4 nA at ff and 8.3 nA at ss with REF running
       (CI run of 6b93925)
   * - 16
     - The junction shares were divided by a fixed 1.0 mA while each tail
       carried 1.35 mA.
     - The share divides by the mean tail current of the same run, read from
       the tail device of the bias cell.
     - quad and wake testbenches, known-answer tests of the share
     - covered
   * - 17
     - No testbench printed the body bias that the specification sets.
     - The startup testbench prints VBN and VDD - VBP at every corner.
     - rows startup_body_bias_n and startup_body_bias_p (0.2 to 0.4 V)
     - covered: VBN 0.292 V and VDD - VBP 0.298 V at tt, within 0.2 to 0.4 V
       at tt, ss and ff on the extracted core (CI run of 6b93925), and 0.273
       to 0.315 V at the five crossings (see finding 25)
   * - 18
     - The drawn cell carried ideal wire loads, p-well stand-ins and well
       diodes that LVS refuses or cannot find.
     - qvco holds only drawn devices. Its eight body nets are ports labelled
       on metal, and the top level hangs the kit's well diodes on them with
       the drawn areas (``qvco_wells`` in ``spice/intaq.spice``). pw2dn was
       tried there once more and stalled again, so each p-well junction stays
       a 57 fF stand-in.
     - qvco LVS in ``signoff/qvco.toml``, every testbench of
       ``signoff/intaq.toml`` on the extracted core
     - covered, with the pending row pwell_junction
   * - 19
     - The junction rows probed renumbered devices, which vanish in an
       extracted netlist.
     - Each source, drain and well junction's conduction is computed from the
       labelled body, tail, tank and supply voltages by the kit's junction law
       at the drawn areas. Its mean over the last 100 ns of a running window
       is compared with the DC currents of the VBN and VBP generators.
     - rows junction and junction_wakeup, figure wake.junction_check_pct,
       known-answer tests against ngspice diode currents
     - covered: the body conduction differs from the generators' DC currents by
       at most 0.16% of the tail (wake testbench at ss, CI run of 6b93925)
   * - 20
     - The inverted I-to-Q crossing lengthened only the Q core's body wires.
     - A dummy crossing of the same shape is drawn on the I side. The
       sensitivity run adds 2 fF to one body node as well as to one tank node.
       A metal3 VSS strip on the axis between the coupling capacitor rows
       removes the 1.35 fF that the I and Q tank plates had across it.
     - extracted capacitances in the README, sensitivity run, quadrature and
       quadrature_mismatch rows on the extracted core
     - covered, and redrawn for the rotation of finding 24: no orbit of the
       extracted table spreads by more than 0.144 fF (CI run of 6b93925);
       body node -0.041 deg/fF against -0.41 deg/fF on a tank node
       (sensitivity run on the extracted core at tt, revision 7bb3b29);
       mismatch worst 1.22 deg against its 5 deg limit
   * - 21
     - With qvco drawn, the signoff netlist holds one flat extracted qvco, so
       a model fitted on schematic blocks misses 10 to 20 fF of tank wiring,
       0.35 to 0.7% in frequency against the 0.5% row.
     - The model's fits must run on driven copies of the netlist that the rows
       judge.
     - model testbench
     - covered: the model testbench fits on driven copies of the extracted
       qvco with every tank load at each corner, and reads 0.164, 0.172 and
       0.127% against the whole core at code 4 at tt, ss and ff; the
       code_order fault reads 5.9 to 7.2% at the three corners (spec and
       faults checks of the CI run of 6b93925)
   * - 22
     - A coupling-sense fault patched into the schematic alone leaves the
       extracted netlist unchanged.
     - ``tests/faults/coupling_sense.patch`` patches the schematic and the
       drawn crossing together.
     - [[fault]] in ``signoff/intaq.toml`` that must fail the quadrature row
     - covered: the fault fails the quadrature row, 89.9 to 90.1 deg (faults
       check of the CI run of 6b93925)
   * - 23
     - The coupling was two to five times weaker than planned (m about 0.04 to
       0.08 against 0.2), which raised the layout sensitivity, the mismatch
       spread and the wrong-mode recovery time together.
     - Rs lowered to 255 Ohm as two wide res_high_po in parallel, tails
       widened to hold the loop gain. Three attempts are recorded in the
       design failures.
     - coupling run (one branch driven into a biased schematic lc_pair, not
       part of CI)
     - covered: m = 0.155 at -51.4 degrees (0.069 at -69 before)

Findings on the drawn core
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 34 30 24 8

   * - #
     - Failing case
     - Fix
     - Test or run
     - Status
   * - 24
     - The mirror-drawn core read 1.35, 1.06 and 1.46 deg at tt, ss and ff
       and 2.0 deg at ff_cold_high against 0.07 deg on the schematic, because
       a quadrature pair is balanced only under the rotation IP to QP to IN
       to QN, and the mirror left body and coupling capacitances with no
       rotated partner.
     - Core and coupling redrawn for the rotation: each core symmetric about
       its own P/N axis, crossing and dummy on shared tracks, grounded walls
       and guard tracks between I-bound and Q-bound routes.
     - quad and core testbenches on the extracted core at every corner and
       crossing; rotation table of the CI pex netlist in the README
     - covered: 0.17, 0.17 and 0.12 deg at tt, ss and ff, mismatch worst 1.22
       deg, core alone 0.107 deg (CI run of 6b93925); at most 0.17 deg at the
       crossings; largest rotation spread 0.144 fF
   * - 25
     - Each body-bias generator drove an IBIAS-mirrored current into a
       res_high_po, so VBN and VDD - VBP reached 0.418 and 0.420 V at
       ff_passives_high.
     - Each level is VDD/6 from a divider of six like res_high_po units.
     - startup rows startup_body_bias_n and startup_body_bias_p at tt, ss, ff
       and the crossings
     - covered: 0.276 to 0.314 V at tt, ss and ff (CI run of 6b93925), 0.273
       to 0.315 V at the crossings, 0.311 and 0.315 V at ff_passives_high
       (make crossings on revision 1d63895)
   * - 26
     - 154 nA of power-down current at ss, through the 0.42/0.5 um hvt pfet
       of the dlygate4sd3 in the ENABLE delay, whose ss model bin is
       doubtful.
     - The delay is two dlygate4sd1, all of whose devices are 0.15 um long,
       still longer than the and2 on REF.
     - sleep testbench, row powerdown_corners at tt, ss and ff
     - covered: 7.2, 8.3 and 45.4 nA at tt, ss and ff (CI run of 6b93925)
   * - 27
     - The startup testbench built one core from schematic blocks, so its
       rows were not judged on the extracted core.
     - The startup testbench opens the cross-coupled gates of the netlist's
       own qvco behind probe sources and reads gm and the loaded tank from
       small-signal injections.
     - startup testbench on the extracted qvco (rows startup_tail_margin,
       startup_loop_gain and both body-bias rows)
     - covered, with the loop gain row open at 1.89 at ff (2.03 and 2.01 at
       tt and ss, CI run of 6b93925)
   * - 28
     - Off bank switches saw 2.25 V from gate to drain at ff, 1.9 V, code 0,
       because their nodes returned to VDD and the bank MIM coupled the tank
       swing on top. No testbench printed a device voltage.
     - The CODEB inverters run from VMID, so off switch nodes sit mid-rail.
       Rows on the largest Vgs, Vgd and Vds of every 1.8 V device in qvco and
       on the NMOS body forward bias; the PMOS forward bias is printed and
       stated in the datasheet.
     - quad testbench at code 0 and the wake testbench at tt, ss and ff (rows
       quad_device_voltage, quad_nmos_forward, wake_device_voltage,
       wake_nmos_forward); known-answer tests of the device-voltage script
     - covered: at most 1.38 V running at code 0 and 1.92 V over the wake
       testbench, NMOS forward at most 0.20 V (CI run of 6b93925). The PMOS
       body reverse bias reaches 2.02 V at ff for about 2 ns when every CODE
       bit falls in power-down, which is listed as pending
   * - 29
     - TAILI reached 1.97 V at tt and 2.06 V at ff after BIAS_EN, before the
       tails carried current.
     - A 0.42/4 um NMOS on EN holds each tail node while the pull-ups
       release.
     - wake_device_voltage row over the wake-up run
     - covered: no qvco device beyond 1.92 V over the wake testbench at tt,
       ss and ff (CI run of 6b93925)
   * - 30
     - At ff_hot_low the damped-tank wake-up raised READY with no LO: hold
       28 mV below replica near 0.38 V, and the latch's unequal loads decided.
       The detect testbench's idle case did not follow the fall from VDD.
     - Latch loads balanced with NOR gates of one build, input pair 16/1.5
       um, latch at L = 0.5 um, reset devices 1/0.5 um. The detect testbench
       follows hold and replica from power-down through a wake-up, reads
       every strobe and runs at 1.7 and 1.9 V. A new testbench measures the
       offset.
     - detect rows at both supply ends of tt, ss and ff and of the crossings,
       detect_offset row, and the wake testbench's damped piece (wake
       function rows)
     - covered: DET idle 0 and running 1 everywhere, with the idle hold 24.6
       to 42.7 mV below the replica against a 3 sigma offset of 5.5 mV (CI
       run of 6b93925 and make crossings on revision 1d63895). The damped
       wake-up ends in TIMEOUT at every corner and crossing.
   * - 31
     - The datasheet gave the device voltages as read from every 1.8 V
       device, while the detector's followers exceed 1.95 V after READY.
     - The datasheet and README name the devices read.
     - no testbench reads the detector or comparator
     - open
