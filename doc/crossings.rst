Crossings of the specification's ranges
=======================================

The specification's corners pair slow devices with the low supply and the
cold end, and fast devices with the high supply and the hot end. We ran each
block's shortest testbench once more at the crossings of those ranges, on the
extracted qvco core (startup builds one core from the schematic lc_pair and
cap_bank). The corners are in ``crossings/crossings.toml``:

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - VDD
     - Temperature
     - Resistors and capacitors
   * - ss
     - ss
     - 1.7 V
     - 0 C
     - high
   * - ff_hot_low
     - ff
     - 1.7 V
     - 70 C
     - low
   * - ff_cold_high
     - ff
     - 1.9 V
     - 0 C
     - low
   * - ss_passives_low
     - ss
     - 1.7 V
     - 0 C
     - low
   * - ff_passives_high
     - ff
     - 1.9 V
     - 70 C
     - high

The figures below come from one ``make -j5 crossings`` on the circuits and
layout of revision 3858a8a, without mismatch (the layout script of 7bb3b29
extracts to the same netlist). The wake-up testbench then still had its
earlier windows, 50 ps noise samples and trtol 1, which changes its run time
and not its figures by more than a few hundredths of a degree. Each
testbench's log is in ``build/crossings``.

Results
-------

.. list-table::
   :header-rows: 1

   * - Figure
     - ss
     - ff_hot_low
     - ff_cold_high
     - ss_passives_low
     - ff_passives_high
     - Limit
   * - Loop gain, code 7 (startup, schematic)
     - 2.12
     - **1.92**
     - 2.30
     - 2.23
     - **1.90**
     - at least 2
   * - Tail Vds - Vdsat (startup, schematic)
     - 0.043 V
     - 0.33 V
     - 0.39 V
     - 0.017 V
     - 0.54 V
     - at least 0
   * - VBN (startup, schematic)
     - 0.297 V
     - 0.270 V
     - 0.256 V
     - 0.218 V
     - **0.418 V**
     - 0.2 to 0.4 V
   * - VDD - VBP (startup, schematic)
     - 0.325 V
     - 0.278 V
     - 0.265 V
     - 0.238 V
     - **0.420 V**
     - 0.2 to 0.4 V
   * - DET running, DET idle (detect)
     - 1, 0
     - 1, 0
     - 1, 0
     - 1, 0
     - 1, 0
     - 1, 0
   * - Detector sink margin (detect)
     - 0.29 V
     - 0.21 V
     - 0.16 V
     - 0.17 V
     - 0.41 V
     - at least 0
   * - Quadrature error, worst code (quad)
     - 1.06 deg
     - 1.46 deg
     - 2.00 deg
     - 1.40 deg
     - 1.06 deg
     - at most 3 deg
   * - Points in the wrong sense (quad)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Slowest departure from the wrong sense (quad)
     - 10.2 deg/ns
     - 10.4 deg/ns
     - 7.9 deg/ns
     - 9.2 deg/ns
     - 10.9 deg/ns
     - at least 1 deg/ns
   * - Differential swing (quad)
     - 1212 mVpp
     - 1235 mVpp
     - 1365 mVpp
     - 1303 mVpp
     - 1284 mVpp
     - at least 400 mVpp
   * - I/Q imbalance (quad)
     - 0.48%
     - 0.56%
     - 0.59%
     - 0.68%
     - 0.45%
     - at most 3%
   * - Junction share of the tail (quad)
     - 0.000002%
     - 0.0008%
     - 0.000002%
     - 0.0000003%
     - 0.015%
     - at most 1%
   * - Lowest frequency (tune)
     - 2.138 GHz
     - 2.256 GHz
     - 2.271 GHz
     - 2.273 GHz
     - 2.115 GHz
     - at most 2.36 GHz
   * - Highest frequency (tune)
     - 2.672 GHz
     - 2.733 GHz
     - 2.761 GHz
     - 2.768 GHz
     - 2.606 GHz
     - at least 2.52 GHz
   * - Least overlap of adjacent codes (tune)
     - 41.6 MHz
     - 56.7 MHz
     - 56.0 MHz
     - 58.9 MHz
     - 41.6 MHz
     - at least 0
   * - Points in the wrong sense (tune)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Wake-up function (wake)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ENABLE to READY (wake)
     - 280.8 ns
     - 249.5 ns
     - 249.4 ns
     - 249.6 ns
     - 280.7 ns
     - at most 500 ns
   * - Quadrature error at READY (wake)
     - 0.65 deg
     - 1.10 deg
     - 1.41 deg
     - 1.01 deg
     - 0.81 deg
     - at most 3 deg
   * - Peak junction share (wake)
     - 0.0001%
     - 0.0016%
     - 0.00001%
     - 0.00002%
     - 0.023%
     - at most 1%
   * - Running supply current (wake)
     - 3.42 mA
     - 3.57 mA
     - 3.59 mA
     - 3.32 mA
     - 4.15 mA
     - at most 4.5 mA

Failures
--------

Every row of the specification holds at every crossing. Two project rows do
not:

- The start-up loop gain falls to 1.92 at ff_hot_low and 1.90 at
  ff_passives_high. Both sit with the same row at ff (1.94), which stays in
  ``signoff/pending`` with its record in the design failures.
- At ff_passives_high the body bias is 0.418 V on the NMOS bodies and 0.420 V
  below the supply on the PMOS bodies, above the 0.4 V of the project rows
  startup_body_bias_n and startup_body_bias_p. Each generator drives a fixed
  current, mirrored from IBIAS, into a res_high_po, so the bias follows the
  resistor corner. The case is listed in ``signoff/pending``. A generator whose
  current is set by a resistor of the same kind would cancel the spread.

The tightest margins that hold are the tail's 17 mV at ss_passives_low and
the 4.15 mA of supply current at ff_passives_high.
