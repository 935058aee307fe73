Behavioural model
=================

``model/vibtrim.va`` is a small-signal model of the whole macro with its coils, from the outer end
of the gate coil to the mixer input. It holds the series input loop, the input device as a
transconductance with a cubic term, the drain tank with a cubic conductance, the bypass shunt
across the tank, the follower with a cubic term, and one white noise source at the input. The
parameter ``bypass`` sets the mode (0 for high gain, 1 for bypass). It uses only ``ddt`` and ``white_noise``, so OpenVAF compiles it for ngspice
(``make model`` writes ``build/model/vibtrim.osdi``). Its node voltages are signal swings about
the bias point, so it has no supply and no DC operating point of its own.

Equations
---------

The loop current i flows from the source through the gate and source coils, the DC block and the
gate-source capacitance of the trim code:

.. code-block:: text

   v(rf) = (w0 (Lg + Ls) / Q + gm Ls / Ctot + r_block) i + (Lg + Ls) di/dt + v_block + vgs
   i = C_block dv_block/dt
   vgs = r_gs i + v_c,    i = Ctot dv_c/dt
   i_d = gm vgs + gm3 vgs^3 + (gm3_q / w0) d(vgs^3)/dt
   i_d + G_tank v_d + G3 v_d^3 + C_tank dv_d/dt + i_Ld + i_s = 0,    v_d = (w0 Ld / Q) i_Ld + Ld di_Ld/dt
   v_d = R_shunt i_s + v_s,    i_s = bypass C_shunt dv_s/dt
   G3 = G3_tank in high gain, G3_bypass in bypass
   v(out) = a_f v_d + a3_f v_d^3

The three cubic terms stand for the three stages that compress: M1 behind its loop (gm3), the
drain node with the follower's input and the cascode (G3_tank, in A/V^3), and the follower into
the mixer load and the detector (a3_f, in 1/V^2). A positive G3_tank and negative gm3 and a3_f
compress. With two tones at 2.44 GHz, M1's drain current behind its loop carries third-order
products up to 1.5 dB above what gm3 from a slow tone predicts, much of them in quadrature, while
one tone shows no such change. gm3_q carries that part, so the cubic has the magnitude of the
two-tone run and one-tone compression keeps gm3. In bypass the shunt, a series R_shunt and C_shunt
from DRN to ground, carries current, and the drain node's cubic term is the one fitted in
bypass. The coil losses are those of coils of quality factor Q at w0 = 2 pi 2.44 GHz. A white noise
voltage of density ``noise_psd`` sits in series with the loop.

Parameters
----------

The ``model`` bench takes every parameter from runs of the blocks at the same corner, on the same
netlists that signoff simulates (the extracted core with the schematic buffer and detector).

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - Parameter
     - Meaning
     - Taken from
   * - ``ctot``, ``r_gs``
     - Cgs plus the bank of the code, and its loss
     - AC at 2.44 GHz of the core with its gate and source coils and its drain held at VDD:
       vgs over the loop current, at every code
   * - ``c_block``, ``r_block``
     - DC block and the rest of the loop's real part, after gm Ls / Ctot and the source coil
     - the same run: Zin at RFIN less vgs over the loop current and j w Ls
   * - ``gm``, ``gm3``
     - drain current against vgs, linear and cubic terms
     - a 100 MHz tone of 50 mV on RFIN with the drain held, i_d against vgs fitted with a
       polynomial of degree 5
   * - ``gm3_quadrature``
     - M1's cubic in quadrature
     - two tones of 2.43 and 2.45 GHz on the core with its coils and its drain held, over 50 ns:
       the complex ratio of the cubic to the linear term, from the products of i_d against those
       of vgs, less gm3 in magnitude
   * - ``c_tank``, ``g_tank``
     - DRN's capacitance and conductance besides Ld, de-Q resistors and the bypass leaf's off
       state included
     - AC current into DRN of the core with its coils and the bypass leaf, BYP low (2.2 to
       2.7 GHz), plus the buffer's input admittance
   * - ``r_shunt``, ``c_shunt``
     - the bypass shunt, a series resistance and capacitance from DRN
     - the same sweep with BYP high, less the sweep with BYP low, fitted as a series R and C
   * - ``a_follower``
     - follower's gain into the mixer load, the detector and the tester's 2 pF
     - AC at 2.44 GHz of the buffer driven at its input at DRN's DC level, with the core beside it
       for its bias
   * - ``g3_tank``
     - DRN's cubic conductance
     - a 2.44 GHz current into DRN of the core with its coils and the buffer with its loads, sized
       for DRN's swing at -24 dBm at the input. With the fundamental I = Y0 V + (3/4) G3 abs(V)^2 V,
       G3 is the in-phase part of (I / V - Y0) / ((3/4) abs(V)^2), Y0 from AC at DRN in the same run
   * - ``g3_bypass``
     - DRN's cubic conductance in bypass
     - as ``g3_tank``, with BYP high and DRN's swing at -15 dBm, the strongest input named for
       bypass
   * - ``a3_follower``
     - follower's cubic term
     - the buffer driven at its input by a 2.44 GHz tone of the same swing about DRN's DC level, into
       its loads. a3_f is a_f times the in-phase part of (4/3)(G_large / G_small - 1) / A^2, where
       G_large is the tone's gain, G_small the AC gain and A the swing
   * - ``noise_psd``
     - input-referred noise of the core with its coils, source excluded
     - .noise of the core at the code of maximum gain, output at DRN

The buffer's noise is not in ``noise_psd``, so the model's NF reads 0.06 to 0.14 dB under the
trimmed bench's. No row judges the model's NF.

Figures
-------

The ``model`` bench prints these figures at each corner, all at the transistors' code of maximum
gain:

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Figure
     - Meaning
   * - ``gain_error_db``
     - the model's gain at 2.44 GHz against the whole transistor circuit's
   * - ``iip3_dbm``
     - the model's intercept, from two tones from -70 to -30 dBm in 5 dB steps, taken on the three
       highest levels in a row at which the tone's slope lies within 0.95 to 1.05 dB/dB, the
       product's within 2.85 to 3.15 dB/dB, and the three intercepts within 0.3 dB of each other
   * - ``iip3_40_dbm``, ``transistor_iip3_40_dbm``, ``iip3_error_db``
     - the model's and the transistors' intercepts at -40 dBm per tone, and their difference
   * - ``model_p1db_dbm``, ``transistor_p1db_dbm``, ``p1db_error_db``
     - the input 1 dB compression points of one tone at 2.44 GHz, each against its own
       small-signal gain, and their difference
   * - ``bypass_model_gain_db``, ``bypass_transistor_gain_db``, ``bypass_gain_error_db``
     - the gain at 2.44 GHz in bypass, model and transistors, and their difference
   * - ``bypass_model_iip3_40_dbm``, ``bypass_transistor_iip3_40_dbm``, ``bypass_iip3_error_db``
     - the intercepts in bypass at -40 dBm per tone, and their difference; the model's products'
       slope comes from -45, -40 and -35 dBm

The two tones lie at 2.43 and 2.45 GHz, equal in available power, and the products at 2.41 and
2.47 GHz. Each run ramps the tones up over 5 ns with a raised cosine, settles for 15 ns, and
reads 100 ns, a whole number of periods of each tone and product, with trapezoidal steps of at
most 1/128 of a period. The model's one tone runs from -40 to -14 dBm in 0.5 dB steps. The
transistors' one tone starts at the model's 1 dB point and steps 1 dB at a time, up to 8 levels,
until two levels bracket their own point. If either holds no 1 dB point, or the model's one-tone
run fails, the bench says so and prints neither the error nor the point that is missing, and the
``model_p1db_error`` row then fails for lack of a figure. The other figures still stand, so a
starved M1, whose gain expands, is still judged on its IIP3.

The tables come from ``signoff run signoff/vibtrim.toml`` in the CI run of commit 85a1ed1. The
cubic terms and the shunt are printed as the bench fits them.

.. list-table:: Model bench, high gain
   :header-rows: 1

   * - Corner
     - Code
     - Gain error (dB)
     - IIP3 (dBm)
     - IIP3 at -40 dBm (dBm)
     - Transistors at -40 dBm (dBm)
     - IIP3 error (dB)
     - 1 dB point (dBm)
     - Transistors' 1 dB point (dBm)
     - 1 dB point error (dB)
     - gm3 (A/V^3)
     - gm3_q (A/V^3)
     - G3_tank (mA/V^3)
     - a3_f (1/V^2)
   * - tt
     - 7
     - 0.049
     - -11.23
     - -11.24
     - -10.92
     - 0.32
     - -20.53
     - -21.34
     - 0.82
     - -0.0439
     - 0.0050
     - -0.0223
     - -0.1645
   * - ss_cold
     - 4
     - 0.036
     - -13.76
     - -13.76
     - -13.03
     - 0.73
     - -23.13
     - -23.39
     - 0.25
     - -0.0509
     - -0.0101
     - 0.0047
     - -0.2711
   * - ss_hot
     - 4
     - 0.094
     - -11.76
     - -11.76
     - -11.76
     - 0.00
     - -21.07
     - -21.84
     - 0.77
     - -0.0259
     - 0.0163
     - 0.0199
     - -0.2504
   * - ff_cold
     - 12
     - 0.008
     - -11.11
     - -11.13
     - -10.64
     - 0.49
     - -20.41
     - -20.88
     - 0.47
     - -0.0773
     - 0.0000
     - -0.0201
     - -0.1049
   * - ff_hot
     - 12
     - 0.052
     - -10.31
     - -10.32
     - -10.10
     - 0.23
     - -19.60
     - -19.94
     - 0.34
     - -0.0554
     - 0.0000
     - -0.0133
     - -0.1100

.. list-table:: Model bench, bypass
   :header-rows: 1

   * - Corner
     - Code
     - Model gain (dB)
     - Transistors' gain (dB)
     - Gain error (dB)
     - Model IIP3 at -40 dBm (dBm)
     - Transistors at -40 dBm (dBm)
     - IIP3 error (dB)
     - Model slopes, tone and product (dB/dB)
     - R_shunt (ohm)
     - C_shunt (pF)
     - G3_bypass (mA/V^3)
   * - tt
     - 7
     - 7.74
     - 7.67
     - 0.074
     - -7.20
     - -7.29
     - 0.09
     - 0.996, 2.997
     - 35.5
     - 4.66
     - 1.26
   * - ss_cold
     - 4
     - 8.99
     - 8.93
     - 0.059
     - -7.59
     - -7.57
     - 0.02
     - 0.996, 3.001
     - 38.8
     - 4.80
     - 0.49
   * - ss_hot
     - 4
     - 7.26
     - 7.15
     - 0.114
     - -6.36
     - -6.62
     - 0.26
     - 0.997, 2.988
     - 41.8
     - 4.59
     - 1.33
   * - ff_cold
     - 12
     - 8.40
     - 8.36
     - 0.037
     - -8.88
     - -8.76
     - 0.12
     - 0.994, 2.999
     - 29.3
     - 4.54
     - 1.05
   * - ff_hot
     - 12
     - 7.24
     - 7.16
     - 0.078
     - -8.16
     - -8.20
     - 0.04
     - 0.995, 3.000
     - 32.7
     - 4.43
     - 2.25

Sweep
-----

``make model-sweep`` runs ``vibtrim/model_sweep.py`` at every corner. It prints the model's gain
against the transistors' at all 16 codes, the model's gain for one tone from -60 to -12 dBm in
4 dB steps, and the two-tone intercept at each of those levels. It takes about 40 s of one core
per corner and is run by hand, because no row judges its records. The figures below come from
``make model-sweep`` on the design and benches of commit 501c189, with the sweep's levels ending
at -12 dBm. Its 1 dB point is taken against
the gain at -60 dBm with 4 dB steps, so it differs from the model bench's by up to 0.4 dB.

.. list-table::
   :header-rows: 1

   * - Corner
     - Worst gain error over the codes (dB)
     - Code of maximum gain, transistors and model
     - 1 dB point, one tone (dBm)
     - Intercept at -48 dBm (dBm)
     - at -40 dBm
     - at -20 dBm
     - at -16 dBm
   * - tt
     - 0.152
     - 7, 8
     - -20.76
     - -13.45
     - -11.44
     - -10.79
     - -9.78
   * - ss_cold
     - 0.182
     - 4, 5
     - -23.41
     - -14.14
     - -13.77
     - -13.52
     - -10.60
   * - ss_hot
     - 0.218
     - 4, 5
     - -21.44
     - -12.12
     - -11.80
     - -11.74
     - -11.23
   * - ff_cold
     - 0.088
     - 12, 13
     - -20.59
     - -11.13
     - -11.12
     - -10.90
     - -12.31
   * - ff_hot
     - 0.083
     - 12, 13
     - -19.74
     - -10.31
     - -10.32
     - -10.13
     - -10.88

No code at any corner misses the 1 dB agreement. From -44 to -20 dBm the intercept moves by 0.1 to
1.1 dB, and at -16 dBm the tones are past the 1 dB point. At -48 dBm it reads up to 2 dB low at
typical, where the products near the simulator's floor (see below).

Limits of the model
-------------------

- The cubic terms hold to about the 1 dB point. They are fitted at -24 dBm. The model's intercept
  at -40 dBm lies up to 0.73 dB below the transistors' at four corners and within 0.01 dB at
  ss_hot, and its 1 dB point lies 0.25 to 0.82 dB above theirs at every corner. In bypass its
  gain lies within 0.11 dB and its intercept within 0.26 dB of theirs. Above about -8 dBm the cubic terms overtake the linear ones, the
  model's gain passes through zero and rises again, and its intercept wanders. The sweep prints
  those levels as they come, and the model bench stops its one tone at -14 dBm.
- Below about -45 dBm per tone the third-order product sinks into the simulator's floor, and the
  intercept reads low there. M1's quadrature cubic raises that floor: at -60 dBm per tone the
  products read -117 to -129 dBV at OUT at the typical and slow corners, against -138 to
  -140 dBV at the fast corners, where the term is zero. The bench's slope check refuses such
  levels.
- The model's code of maximum gain lies up to one code above the transistors' (the gain curve is
  flat to 0.01 dB over two codes near its peak). Its gain error grows away from the peak to at
  most 0.21 dB at code 15.
- In bypass the drain node's cubic conductance is fitted at DRN's swing with -15 dBm at the input.
  The fit reads any small difference between the transient and the AC admittance, about 0.2% of
  it, as a cubic, and that reading grows as the swing falls. At -15 dBm the model's bypass
  intercept lies within 0.03 dB of the one with no drain cubic at all, so in bypass the intercept
  is in effect M1's (typical, extracted core, drain-node runs at -30, -24 and -15 dBm against the
  model bench's transistor two tones).
- M1's quadrature cubic comes from a two-tone run of the core with its drain held. Without it the
  model's bypass intercept read 0.93 dB off the transistors' at ss_hot. It moves the high-gain
  figures by 0.03 dB or less.
- gm is taken at 100 MHz. When M1 is starved of current its fT falls towards 2.44 GHz and the
  model's gain reads high. With the planted fault ``replica_as_wide_as_m1`` it reads 4.1 to
  8.2 dB high at the five corners, from a ``signoff sim`` of the ``model`` bench by hand on a
  patched copy of the design and benches of commit 8d6ee8e (extracted core).
