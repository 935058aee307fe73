Crossings
=========

The specification's corners pair slow transistors with high passives and a low supply, and fast
transistors with low passives and a high supply. The crossings below mix them the other way. They
were simulated once on the schematic, outside CI, with the whole-circuit benches of the tree at
commit a77bb57, through a copy of the configuration whose corners were replaced by these.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - Gain, code 8 (dB)
     - LNA current (mA)
     - Detector settling (ns)
     - Trim code and code of maximum gain
     - Spare codes
     - NF after trim (dB)
     - S11 after trim (dB)
   * - slow, cold, high supply
     - ss, 1.98 V, -40 C, high
     - 21.49
     - 2.60
     - 19.2
     - 4, 4
     - 4
     - 3.29
     - -9.10
   * - fast, hot, low supply
     - ff, 1.62 V, 85 C, low
     - 18.24
     - 2.38
     - 13.8
     - 12, 12
     - 3
     - 4.74
     - -8.89
   * - slow transistors, low passives
     - ss, 1.62 V, 85 C, low
     - 17.24
     - 2.54
     - 13.8
     - 13, 14
     - 2
     - 4.98
     - -8.92
   * - fast transistors, high passives
     - ff, 1.98 V, -40 C, high
     - 22.02
     - 2.42
     - 19.1
     - 4, 4
     - 4
     - 3.20
     - -9.03

Every binding row that these benches measure holds at the crossings. Slow transistors with low
passives sit at the edge of two rows, with 2 spare codes and an NF 0.02 dB under its limit, so the
crossings must be run again once the corners are closed. At the two cold crossings the function
bench's idle current still moves by 0.3 to 0.5% between its two read times, because R_B is
larger when cold, against 0.07% at typical.
