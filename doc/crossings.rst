Crossings
=========

The specification's corners pair slow transistors with high passives and a low supply, and fast
transistors with low passives and a high supply. The crossings below mix them the other way. They
are run outside CI by ``make crossings``, which writes a copy of the locked limits with these four
corners in place of the specification's and runs the function, detector and trimmed benches on the
extracted core with the schematic buffer and detector. The figures come from that run at commit
395322a, with Lg of 16.5 nH.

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
     - 25.78
     - 3.00
     - 17.6
     - 4, 4
     - 4
     - 2.79
     - -9.32, -8.31
   * - fast, hot, low supply
     - ff, 1.62 V, 85 C, low
     - 23.38
     - 3.03
     - 10.7
     - 12, 11
     - 3
     - 3.82
     - -9.95, -9.28
   * - slow transistors, low passives
     - ss, 1.62 V, 85 C, low
     - 21.97
     - 3.00
     - 9.9
     - 12, 12
     - 3
     - 4.11
     - -9.40, -8.81
   * - fast transistors, high passives
     - ff, 1.98 V, -40 C, high
     - 26.70
     - 3.04
     - 19.2
     - 4, 4
     - 4
     - 2.66
     - -9.28, -8.23

Every binding row holds at every crossing: gain, NF, S11, mu, trim, trim range, power and detector
settling. The search under the estimated reading noise picks within one code of the maximum in all
but 0.012% of the sweeps at the fast, hot, low-supply crossing and in all of them elsewhere, with
no S11 misses and no refusals. The crossings span codes 4 to 12, the same as the corners, and leave
3 spare codes or more.
