Crossings
=========

The specification's corners pair slow transistors with high passives and a low supply, and fast
transistors with low passives and a high supply. The crossings below mix them the other way. They
are run outside CI by ``make crossings``, which writes a copy of the locked limits with these four
corners in place of the specification's and runs the function, detector, trimmed and bypass
benches on the extracted core with the schematic buffer, detector and bypass leaf. The copy of the
configuration leaves out the mission-power row, whose budget is stated at typical. The figures
come from that run on the design of the bypass gain step, with Lg of 16.5 nH.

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
     - Gain step (dB)
     - NF in bypass (dB)
     - S11 in bypass (dB)
     - Code of maximum gain in bypass
   * - slow, cold, high supply
     - ss, 1.98 V, -40 C, high
     - 26.16
     - 3.00
     - 17.5
     - 4, 4
     - 4
     - 2.76
     - -9.30, -8.28
     - 17.36
     - 5.04
     - -8.65
     - 5
   * - fast, hot, low supply
     - ff, 1.62 V, 85 C, low
     - 23.65
     - 3.03
     - 10.7
     - 12, 12
     - 3
     - 3.75
     - -9.97, -9.30
     - 16.60
     - 7.19
     - -9.61
     - 13
   * - slow transistors, low passives
     - ss, 1.62 V, 85 C, low
     - 22.23
     - 3.00
     - 9.9
     - 13, 12
     - 2
     - 3.99
     - -10.16, -9.46
     - 16.70
     - 8.25
     - -9.79
     - 13
   * - fast transistors, high passives
     - ff, 1.98 V, -40 C, high
     - 27.24
     - 3.04
     - 18.9
     - 4, 4
     - 4
     - 2.65
     - -9.21, -8.16
     - 17.50
     - 4.54
     - -8.51
     - 5

Every binding row holds at every crossing: gain, NF, S11, mu, trim, trim range, power and detector
settling, and in bypass the gain step, S11, mu, NF and the code of maximum gain. The search under
the estimated reading noise picks within one code of the maximum in every sweep at every
crossing, with no S11 misses and no refusals. At the slow-transistor, low-passive crossing the
search holds code 13 against a maximum at 12, and leaves 2 spare codes, the least that the trim
range row allows. The crossings span codes 4 to 13.

NF in bypass is worst at the slow-transistor, low-passive crossing, 8.25 dB against 10 dB, where
the buffer makes 55% of the output noise. The bypass bench prints each block's share:

.. list-table:: Shares of the output noise in bypass (%)
   :header-rows: 1

   * - Crossing
     - Source
     - Gate and source coils
     - Core
     - Bypass leaf
     - Buffer
   * - slow, cold, high supply
     - 26.86
     - 17.01
     - 11.56
     - 4.59
     - 39.33
   * - fast, hot, low supply
     - 22.59
     - 14.31
     - 9.23
     - 5.09
     - 47.49
   * - slow transistors, low passives
     - 17.85
     - 11.31
     - 8.70
     - 5.64
     - 55.04
   * - fast transistors, high passives
     - 30.33
     - 19.20
     - 11.51
     - 4.26
     - 34.16
