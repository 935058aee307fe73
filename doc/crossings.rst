Crossings
=========

The specification's corners pair slow transistors with high passives and a low supply, and fast
transistors with low passives and a high supply. The crossings below mix them the other way. They
are run outside CI by ``make crossings``, which writes a copy of the locked limits with these four
corners in place of the specification's and runs the function, detector and trimmed benches on the
extracted core with the schematic buffer and detector. The figures come from that run at commit
58446d8, with Lg of 16 nH.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature, passives
     - Gain, code 8 (dB)
     - LNA current (mA)
     - Detector settling into 2 pF (ns)
     - Trim code and code of maximum gain
     - Spare codes
     - NF after trim (dB)
     - S11 after trim, and one code below (dB)
   * - slow, cold, high supply
     - ss, 1.98 V, -40 C, high
     - 26.01
     - 3.00
     - 17.6
     - 4, 4
     - 4
     - 2.58
     - -7.55, -6.76
   * - fast, hot, low supply
     - ff, 1.62 V, 85 C, low
     - 23.43
     - 3.03
     - 10.7
     - 11, 11
     - 4
     - 3.74
     - -7.52, -6.98
   * - slow transistors, low passives
     - ss, 1.62 V, 85 C, low
     - 22.01
     - 3.00
     - 9.9
     - 12, 11
     - 3
     - 4.04
     - -7.66, -7.17
   * - fast transistors, high passives
     - ff, 1.98 V, -40 C, high
     - 26.94
     - 3.04
     - 19.2
     - 4, 4
     - 4
     - 2.45
     - -7.50, -6.68

Gain, NF, mu, trim, trim range, power and detector settling hold at every crossing, and the search
under the estimated reading noise picks within one code of the maximum with no refusals. S11 after
trim misses -8 dB at every crossing, as it does at every corner (see ``signoff/pending``). The
crossings span codes 4 to 12, inside the corners' 4 to 11 plus one code, so they leave 3 spare codes
or more.
