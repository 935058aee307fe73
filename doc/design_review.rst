Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it. They worked concrete
cases through the plan by hand and with a first-order model of the input loop, and no circuit was
simulated. A second review of the plan added the cases R1 to R3. The table keeps each finding with the
test or run that now covers it. Figures named here come from the schematic (SPICE netlists with
estimated wire loads). Row figures come from ``signoff run signoff/vibtrim.toml`` on the circuits
of commit 0a148ee, and the others from the command named beside them.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - S1
     - The code of maximum gain lies on the capacitive side of the input resonance, so S11 at the
       trimmed code misses -8 dB with 16 nH of coil.
     - serious
     - Lg + Ls is 23.65 nH, above the planned 20 to 22 nH, because the Miller capacitance of
       nfet_01v8 (Cgd about 0.5 fF per um) leaves less of the loop's capacitance to the bank.
       The DC block is 2.53 pF. The search steps from code 15 down. Bank units are lossier when
       off than when on, which moves the gain peak about two codes towards resonance (see
       ``doc/failures.rst``). The centre study puts the gain peak about 3.5 codes (9 fF) lower
       than the transistors do, so Lg was set from the transistor AC run of all codes.
     - ``vibtrim/centre.py`` and its tests; ``make codes`` prints S11 at the gain peak and its lower
       neighbour (typical: -9.73 and -8.68 dB, Re(Zin) 58.6 ohm); s11 row at every corner
       (worst -8.67 dB at ss_hot). Met on the schematic, open until the core is extracted.
   * - S2
     - The Ls budget ignored the gate coil's loss, so Re(Zin) overshoots 50 ohm.
     - serious
     - Ls is 0.05 nH. Re(Zin) comes mostly from the 45 ohm gate coil loss.
     - ``make codes``: Re(Zin) 58.6 ohm at the code of maximum gain at typical, within 50 to
       60 ohm. Closed.
   * - S3
     - A decade sweep has one point in the band and misses the band edge.
     - serious
     - S11 comes from its own linear sweep from 2.40 to 2.48 GHz with both edges, and the reduction
       refuses a sweep that lacks an edge.
     - ``tests/test_rf.py`` band-edge cases. Closed.
   * - S4
     - Readings of neighbouring codes differ by less than the simulator's default error.
     - serious
     - The search decks set reltol 1e-5 with gear integration and a maximum step of 1/64 of an RF
       period, and read over 8 whole periods.
     - The trimmed bench reads the peak and its neighbours again with a 10% longer maximum step
       and fails when they move by more than one third of the reading step beside the peak
       (typical: 3 uV against 206 uV). Closed on the schematic.
   * - S5
     - A code change leaves charge on the bank's switch nodes, and the gate recovers through R_B
       in about 70 ns.
     - serious
     - Every switch node returns to SRC through res_high_po (75 kohm in a full unit, 38 kohm in the
       half unit). After a code change with the tone on, the tester waits 30 ns before it reads.
     - ``make codestep`` at typical and at ss_cold (schematic, commit 0a148ee): steps 3 to 4,
       7 to 8 and 11 to 12 with 100 ps edges through 1 kohm on the trim pins read within the
       reading budget 20 ns after the step at typical and 30 ns after it at ss_cold, where the
       error is at most 5 uV against a budget over 90 uV. Closed on the schematic.
   * - S6
     - The code range has no slack, and extraction moves the peak down by 2 to 4 codes.
     - serious
     - Midscale is code 8 at typical. Bottom plates are carried as estimates on their real nodes.
     - trim_range row at every corner (worst 3 spare codes at ff_cold). The schematic against
       extraction comparison is open until the core is drawn.
   * - S7
     - The search accepts a dead, flat or glitched sweep.
     - serious
     - The search refuses a sweep that is not 16 finite readings, a span under the floor, a maximum
       at code 0 or 15, two separate maxima and a lone spike.
     - ``tests/test_trim.py`` with the cases in ``tests/cases/``. Closed.
   * - M1
     - R_B of 10 kohm costs about 0.2 dB of NF.
     - minor
     - R_B is 26.8 kohm.
     - The trimmed bench prints R_B's share of the output noise from ngspice's noise summary and
       refuses a summary in which a poly resistor is silent: 3.7% at typical, about 0.16 dB of NF.
       Closed.
   * - M2
     - A replica cascode cannot copy M1's Vds while M2's gate sits at VDD.
     - minor
     - M2's gate is biased from a 1:25 replica stack of M1 and M2.
     - The function bench prints the LNA current: 2.48 mA at typical. The other corners are open.
   * - M3
     - The input-referred noise density must be squared before 4kTRs is subtracted.
     - minor
     - ``vibtrim.rf.noise_figure_db`` squares the density, with T0 = 290 K.
     - ``tests/test_rf.py``: a matched 6.02 dB pad gives NF 6.02 dB at 290 K through ngspice and the
       same reduction. Closed.
   * - M4
     - The gate settles for about 0.5 us after the supply ramp.
     - minor
     - The function bench reads idle current at 10 and 13 gate time constants (700 and 900 ns).
     - Function bench at typical: the two readings agree within 0.073%. Closed.
   * - M5
     - The untrimmed drain tank detunes by 5.3% over the MIM corners.
     - minor
     - The tank is de-Q'd to a Q near 2 by two 371 ohm res_high_po arms.
     - gain row at every corner (worst 18.58 dB at ff_hot). Closed on the schematic.
   * - M6
     - The NF budget left out the tank, the follower and R_B.
     - minor
     - None. The gate coil alone adds about 2.5 dB at Q 8.
     - nf_typical stretch row, printed: 4.07 dB at typical, missed.
   * - M7
     - At 10 MHz, mu is about 1/abs(S22), so its margin is small there.
     - minor
     - None needed so far.
     - mu row at every corner: least 1.09 at ss_hot, at 10 MHz. Closed on the schematic.
   * - R1
     - Each row trimmed again at its own temperature and supply, so drift after trim was never
       measured.
     - serious
     - The trimmed bench runs the search at 27 C and 1.8 V on the corner's process and passives,
       then measures at the corner's own temperature and supply.
     - trim and s11 rows at every corner: at ff_cold and ff_hot the held code (12) is one below
       the code of maximum gain (13). Fixed.
   * - R2
     - The planned LSB of 2 to 3 fF is smaller than the smallest MIM plate that the kit draws
       (2 um by 2 um, about 9 fF).
     - serious
     - A full unit switches one minimum plate for two LSBs (5.4 fF). Bit 0 is a half unit, whose
       fixed 2.28 um plate across the switch halves the step. The LSB is 2.71 fF, 1.4% of the
       capacitance that the loop resonates. Its parasitics are in the netlist and in the centre
       study.
     - Bank sizing runs of one unit at typical (capacitance and loss steps of the half unit within
       1% of half a full unit's). Drawing one unit is open with the layout.
   * - R3
     - The search needs readings finer than the detector's noise on silicon, and the procedure
       sets no minimum averaging time.
     - serious
     - Derive the minimum averaging time from the detector's noise, with its low-frequency part,
       and state it in the procedure and the datasheet.
     - ``make averaging`` (estimate from .noise, typical): with the first detector the reading
       error was 429 uV rms after a 10 us average against a 145 uV budget. The detector was
       redesigned (see ``doc/failures.rst``), and it is now 69 uV rms after 10 us and 61 uV after
       1 ms against a 73 uV budget that 3 sigma must fit. The case holds. Open, listed in
       ``signoff/pending``.
