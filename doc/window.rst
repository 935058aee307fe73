Application window
==================

The coils are parts outside the macro, so the trimmed bench was run at the typical corner (tt,
1.8 V, 27 C, typical passives) with all three coils (Lg, Ls, Ld) at Q 7 to 10, and at Q 8 with
0.1 nH and 0.2 nH of ground return in series with Ls, drawn as a larger source coil of the same Q.
The figures come from ``make window`` on the extracted core with the schematic buffer and detector,
with the design and benches of commit 8d6ee8e. Q 8 is the design and
repeats the typical row of the README.

.. list-table::
   :header-rows: 1

   * - Coils
     - Ls with the ground return (nH)
     - Trim code and code of maximum gain
     - Spare codes
     - Gain after trim (dB)
     - NF after trim (dB)
     - S11 after trim, and one code below (dB)
   * - Q 7
     - 0.05
     - 6, 6
     - 6
     - 23.91
     - 3.69
     - -9.02, -8.24
   * - Q 8
     - 0.05
     - 7, 7
     - 7
     - 24.67
     - 3.40
     - -9.47, -8.59
   * - Q 9
     - 0.05
     - 7, 8
     - 7
     - 25.28
     - 3.19
     - -8.96, -8.16
   * - Q 10
     - 0.05
     - 8, 8
     - 7
     - 25.80
     - 3.00
     - -9.14, -8.49
   * - Q 8, 0.1 nH return
     - 0.15
     - 6, 6
     - 6
     - 24.30
     - 3.45
     - -8.93, -8.16
   * - Q 8, 0.2 nH return
     - 0.25
     - 6, 6
     - 6
     - 23.96
     - 3.48
     - -9.13, -8.34

No variant misses the specification's limits: S11 after trim is -8.93 dB or better against -8 dB,
and NF is 3.69 dB or less against 5 dB. The margin on S11 is smallest with 0.1 nH of ground
return (0.93 dB) and at Q 9 (0.96 dB), where the search stops at code 7, one below the code of
maximum gain, whose gain is equal to within 0.001 dB. At Q 7 NF is 3.69 dB, over the 3.5 dB
stretch row for typical. The worst S11 in the band sits at 2.40 GHz in every variant.
