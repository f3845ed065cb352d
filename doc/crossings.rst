Crossings of the specification's ranges
=======================================

The specification's corners pair slow devices with the low supply and the
cold end, and fast devices with the high supply and the hot end. We ran each
block's shortest testbench once more at the crossings of those ranges, on the
extracted qvco core with the schematic bias, detector and comparator. The
corners are in ``crossings/crossings.toml``:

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

The figures below come from one ``make -j5 crossings`` on revision 1d63895,
without mismatch. The detect rows run at 1.7 and 1.9 V at each corner, so its
columns give both supply ends. Each testbench's log is in
``build/crossings``.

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
   * - Loop gain, code 7 (startup)
     - 2.01
     - **1.84**
     - 2.21
     - 2.14
     - **1.88**
     - at least 2
   * - Tail Vds - Vdsat (startup)
     - 0.027 V
     - 0.33 V
     - 0.41 V
     - 0.030 V
     - 0.50 V
     - at least 0
   * - VBN (startup)
     - 0.276 V
     - 0.275 V
     - 0.309 V
     - 0.273 V
     - 0.311 V
     - 0.2 to 0.4 V
   * - VDD - VBP (startup)
     - 0.281 V
     - 0.281 V
     - 0.315 V
     - 0.281 V
     - 0.315 V
     - 0.2 to 0.4 V
   * - DET running, DET idle, at 1.7 and 1.9 V (detect)
     - 1, 0
     - 1, 0
     - 1, 0
     - 1, 0
     - 1, 0
     - 1, 0
   * - Hold minus replica, idle, at 1.7 and 1.9 V (detect)
     - -33.1, -34.7 mV
     - -28.3, -29.4 mV
     - -24.6, -25.8 mV
     - -25.5, -26.6 mV
     - -40.4, -42.7 mV
     - beyond the offset
   * - Hold and replica, idle, lowest (detect)
     - 0.391, 0.424 V
     - 0.380, 0.408 V
     - 0.333, 0.357 V
     - 0.296, 0.321 V
     - 0.536, 0.576 V
     - 
   * - Hold minus replica, running, least (detect)
     - 294 mV
     - 309 mV
     - 338 mV
     - 310 mV
     - 325 mV
     - 
   * - Detector sink margin, least (detect)
     - 0.27 V
     - 0.13 V
     - 0.099 V
     - 0.14 V
     - 0.38 V
     - at least 0
   * - Quadrature error, worst code (quad)
     - 0.17 deg
     - 0.13 deg
     - 0.15 deg
     - 0.17 deg
     - 0.11 deg
     - at most 3 deg
   * - Points in the wrong sense (quad)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Slowest departure from the wrong sense (quad)
     - 9.7 deg/ns
     - 10.4 deg/ns
     - 8.9 deg/ns
     - 9.3 deg/ns
     - 10.1 deg/ns
     - at least 1 deg/ns
   * - Differential swing (quad)
     - 1269 mVpp
     - 1286 mVpp
     - 1423 mVpp
     - 1340 mVpp
     - 1361 mVpp
     - at least 400 mVpp
   * - I/Q imbalance (quad)
     - 0.25%
     - 0.26%
     - 0.19%
     - 0.30%
     - 0.17%
     - at most 3%
   * - Junction share of the tail (quad)
     - 0.0000005%
     - 0.0009%
     - 0.000007%
     - 0.000001%
     - 0.0013%
     - at most 1%
   * - Largest device voltage in qvco, code 0 (quad)
     - 1.38 V
     - 1.23 V
     - 1.42 V
     - 1.36 V
     - 1.37 V
     - at most 1.95 V
   * - NMOS body forward bias in qvco, code 0 (quad)
     - 0.20 V
     - 0 V
     - 0 V
     - 0.21 V
     - 0 V
     - at most 0.3 V
   * - Lowest frequency (tune)
     - 2.131 GHz
     - 2.247 GHz
     - 2.260 GHz
     - 2.262 GHz
     - 2.112 GHz
     - at most 2.36 GHz
   * - Highest frequency (tune)
     - 2.641 GHz
     - 2.700 GHz
     - 2.722 GHz
     - 2.732 GHz
     - 2.588 GHz
     - at least 2.52 GHz
   * - Least overlap of adjacent codes (tune)
     - 39.0 MHz
     - 55.6 MHz
     - 53.5 MHz
     - 58.4 MHz
     - 41.7 MHz
     - at least 0
   * - Points in the wrong sense (tune)
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
   * - Wake-up function, with the IBIAS-open and damped pieces ending in TIMEOUT (wake)
     - 1
     - 1
     - 1
     - 1
     - 1
     - 1
   * - ENABLE to READY (wake)
     - 280.8 ns
     - 249.5 ns
     - 249.5 ns
     - 249.6 ns
     - 280.7 ns
     - at most 500 ns
   * - Quadrature error at READY (wake)
     - 0.60 deg
     - 0.09 deg
     - 0.14 deg
     - 0.11 deg
     - 0.13 deg
     - at most 3 deg
   * - Peak junction share (wake)
     - 0.0004%
     - 0.0063%
     - 0.0002%
     - 0.0004%
     - 0.020%
     - at most 1%
   * - Running supply current (wake)
     - 3.43 mA
     - 3.60 mA
     - 3.66 mA
     - 3.38 mA
     - 4.14 mA
     - at most 4.5 mA
   * - Largest device voltage in qvco (wake)
     - 1.71 V
     - 1.72 V
     - 1.92 V
     - 1.72 V
     - 1.92 V
     - at most 1.95 V
   * - NMOS body forward bias in qvco (wake)
     - 0.15 V
     - 0.11 V
     - 0.12 V
     - 0.14 V
     - 0.10 V
     - at most 0.3 V
   * - PMOS body reverse bias in qvco (wake, no row)
     - 1.78 V
     - 1.81 V
     - **2.02 V**
     - 1.79 V
     - **2.00 V**
     - 1.95 V in the kit's range
   * - PMOS body forward bias in qvco (wake, no row)
     - 0.54 V
     - 0.45 V
     - 0.52 V
     - 0.54 V
     - 0.50 V
     - 0.1 V in the kit's range

Failures
--------

Every row of the specification holds at every crossing, and the wake-up
function holds at each: the damped-tank piece ends in TIMEOUT without READY at
ff_hot_low, where the earlier comparator raised a false READY. The body-bias
rows now hold at ff_passives_high (0.311 and 0.315 V), with each level set by a
ratio of like resistors. One project row does not hold:

- The start-up loop gain on the extracted core falls to 1.84 at ff_hot_low
  and 1.88 at ff_passives_high, with the same row at ff (1.89). It stays in
  ``signoff/pending`` with its record in the design failures.

The PMOS that ties each CODEB node of the bank to VMID sees 2.02 V from body
to source at ff_cold_high and 2.00 V at ff_passives_high, for about 2 ns while
every CODE bit falls in power-down. No row judges the body reverse bias, and
the case is listed in ``signoff/pending``.

The tightest margins that hold are the tail's 27 mV at ss and 30 mV at
ss_passives_low, the detector sinks' 99 mV at ff_cold_high, 1.92 V from gate
to source of a bank switch (ff_cold_high) and of a CODEB inverter's NMOS
(ff_passives_high) when every CODE bit rises at the end of the testbench, with
their sources a little below VSS, and the 4.14 mA of supply current at ff_passives_high.
The idle hold node sits at least 24.6 mV below the replica (ff_cold_high),
against a comparator offset of 5.5 mV at 3 sigma (detect_offset row at tt, CI
run of 6b93925).
