Design review
=============

The plan was checked before any design work by working concrete cases through it by hand and with a
first-order model of the input loop, with no circuit simulated. A second pass over the plan added
the cases R1 to R3. The first cut (every block as transistors, every row measured on the schematic)
was then checked by reading its netlists, benches, measurement code and documents, with
single-corner runs and a few what-if runs, which gave the cases D1 to D6. The tables keep each
finding with the test or run that now covers it. Figures name their run and say whether they come
from the schematic or the extracted core. "Extracted" means ``signoff run signoff/vibtrim.toml``,
or ``signoff sim`` of the named bench on it, whose core is the extracted layout with the schematic
buffer and detector, at commit 395322a with Lg of 16.5 nH, unless another commit is named. A
figure in the first table that names no run comes from ``signoff run signoff/vibtrim.toml`` on the
schematic of commit 0a148ee, before the core was drawn.

Findings on the plan
--------------------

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
       neighbour. The case returned after extraction, where the drawn gate held Lg to 16 nH and the
       s11 row read -6.92 to -7.64 dB (commit 2bc8fd3). The bank units' DC returns are now 25 kohm,
       so the gate's loss falls faster with the code (see ``doc/failures.rst``), and the s11 row
       reads -9.14 dB at worst (ss_hot) on the extracted core. Closed on the extracted core.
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
     - Every switch node returns to SRC through res_high_po (25 kohm in a full unit, 12.6 kohm in
       the half unit). After a code change with the tone on, the tester waits 30 ns before it reads.
     - ``make codestep`` at typical and at ss_cold (schematic, commit 0a148ee): steps 3 to 4,
       7 to 8 and 11 to 12 with 100 ps edges through 1 kohm on the trim pins read within the
       reading budget 20 ns after the step at typical and 30 ns after it at ss_cold, where the
       error is at most 5 uV against a budget over 90 uV. Closed on the schematic.
   * - S6
     - The code range has no slack, and extraction moves the peak down by 2 to 4 codes.
     - serious
     - Midscale is code 8 at typical. Bottom plates are carried as estimates on their real nodes.
     - trim_range row at every corner. With Lg at 16.5 nH the extracted core's code of maximum
       gain is 4 at ss_cold and ss_hot, 7 at tt and 12 at ff_cold and ff_hot (trimmed bench), and
       the schematic's lies above code 15 at every corner, with Im(Zin) at code 15 from -74 to
       -147 ohm (``codes`` bench with ``--schematic``). Trim codes leave 3 spare codes or more.
       Closed on the extracted core.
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
       refuses a summary in which a poly resistor is silent: 2.2% at typical, about 0.1 dB of NF
       (trimmed bench, extracted). Closed.
   * - M2
     - A replica cascode cannot copy M1's Vds while M2's gate sits at VDD.
     - minor
     - M2's gate is biased from a 1:25 replica stack of M1 and M2.
     - The function bench prints the LNA current: 3.00 to 3.04 mA at the four crossings
       (``make crossings``, extracted). Closed.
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
     - The tank is de-Q'd to a Q near 2.6 by two 740 ohm res_high_po arms on a 6 nH coil.
     - gain row at every corner (worst 21.98 dB at the crossing ss, 1.62 V, 85 C, low passives,
       ``make crossings``, extracted). Closed.
   * - M6
     - The NF budget left out the tank, the follower and R_B.
     - minor
     - None. The gate coil alone adds about 2.5 dB at Q 8.
     - nf_typical stretch row, printed: 3.40 dB at typical on the extracted core (trimmed bench),
       met. Closed.
   * - M7
     - At 10 MHz, mu is about 1/abs(S22), so its margin is small there.
     - minor
     - None needed so far.
     - mu row at every corner: least 1.09 at ss_hot, at 10 MHz (trimmed bench, extracted).
       Closed on the extracted core.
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
     - ``make bank-unit`` at typical: the half unit's capacitance and loss steps are 0.5002 and
       0.5008 of a full unit's. The plates are now 2.4 um (see ``doc/failures.rst``) and the LSB
       4.48 fF on the schematic. Closed.
   * - R3
     - The search needs readings finer than the detector's noise on silicon, and the procedure
       sets no minimum averaging time.
     - serious
     - Derive the minimum averaging time from the detector's noise, with its low-frequency part,
       and state it in the procedure and the datasheet.
     - ``make averaging`` (estimate from .noise, typical): with the first detector the reading
       error was 429 uV rms after a 10 us average against a 145 uV budget. The detector was
       redesigned (see ``doc/failures.rst``), and it is now 69 uV rms after 10 us and 61 uV after
       1 ms against a 73 uV budget that 3 sigma must fit. The absolute budget was replaced by the
       noisy search of D5, which sets the averaging time. Closed by D5.

Findings on the first cut
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - D1
     - M1's gate resistance is in no simulation. With 2.4 um fingers it was about 5.5 ohm, and
       5.5 ohm in series with the gate gave NF 5.06 dB at the slow, low-passive crossing.
     - serious
     - M1 is 60 fingers of 1 um, contacted at both ends, in three segments fed from metal4 at the
       strap ends. The hand estimate beside XM1 is 2.0 ohm (0.45 ohm of finger poly, 0.92 ohm of
       necks, straps and contacts, 0.6 ohm of metal and vias). 1 ohm would take 0.5 um fingers, which
       cost 0.1 dB of NF at ss_hot on the schematic and twice the strap capacitance (see
       ``doc/failures.rst``), against the 0.03 dB that 2.0 ohm costs.
     - ``make gate-resistance CORNER=ss_hot``: 2.0 ohm in series with M1's fingers in the extracted
       core gives NF 4.16 dB at ss_hot, against 4.13 dB without it (trimmed bench). The failing
       case is closed. The drawing's 1 ohm is not met, and the estimate stands beside the device.
   * - D2
     - The buffer stage is 8 to 10% of the output noise, and NF is 4.76 dB at ss_hot.
     - serious
     - A 6 nH drain coil at the same tank Q doubles the tank's impedance, and the buffer's share
       falls to about 3% with M5's tolerance kept.
     - nf row at every corner on the extracted core: worst 4.13 dB at ss_hot (trimmed bench),
       4.11 dB at the worst crossing, and 4.09 to 4.23 dB at 8 mismatch seeds at ss_hot
       (``signoff sim`` of the trimmed bench with 8 samples at ss_hot). Closed.
   * - D3
     - The code range does not survive extraction: the first drawing put every corner at code 0.
     - serious
     - Lg is re-centred to 16.5 nH on the extracted core. The bank plates grew to 2.4 um, which
       cuts the MIM corners' spread in codes, and the switch nodes were shortened.
     - trim_range row: 3 spare codes or more at every corner (trimmed bench) and at the crossings
       (``make crossings``). 8 mismatch seeds at ss_hot all trim to code 4 with 4 spare codes and
       S11 of -9.06 dB or less, and 8 at typical to code 7 (trim_mismatch row). Closed on the extracted
       core.
   * - D4
     - S11 fails one code below the trimmed code, which the trim row allows and a tester produces.
     - serious
     - The bank units' 25 kohm DC returns move the gain peak towards resonance (see S1), so the
       code below the peak is also inside -8 dB.
     - s11 row and noisy_s11_miss row: S11 at the trimmed code is -9.14 to -9.87 dB at the corners
       and -8.13 to -9.23 dB one code below (trimmed bench); at the crossings -9.28 to -9.95 dB and
       -8.23 to -9.28 dB. noisy_s11_miss is 0% at every corner and crossing. Closed on the
       extracted core.
   * - D5
     - The trim has no figure under reading noise.
     - serious
     - The trimmed bench adds seeded noise with the detector's .noise spectrum, flicker included,
       as a time series at the tester's timing, and runs the unchanged ``trim.pick_code`` on 8192
       noisy sweeps. A 10 us average, a -30 dBm tone and a 100 uV tie set the procedure.
     - noisy_code_error and noisy_refused rows: 0% at every corner (trimmed bench, extracted), and
       at most 0.012% at the crossings (``make crossings``). Closed. noisy_s11_miss: see D4.
   * - D6
     - The detector cannot drive its tester: 140 kohm into a 5 fF bench load.
     - serious
     - A pfet follower on each output, and every bench loads DETP and DETN with 2 pF.
     - detector_settle row at every corner into 2 pF: 10.6 to 17.7 ns (``detector`` bench), with
       at least 782 mV of headroom on the followers and 294 mV on their current sources; 9.9 to
       19.2 ns at the crossings. The code-step bench steps 8 to 7 too: every step settles within 20 ns
       at ss_cold and at typical, extracted, against the tester's 30 ns wait. Closed.
   * - m1
     - ``bench/codes.sp`` reads the band of the code below the peak with no guard for a peak at 0.
     - minor
     - The deck reads the lower neighbour only when the peak lies above code 0.
     - ``codes`` bench at ss_cold with Lg of 17.5 nH, extracted at commit 58446d8, where the gain
       peaks at code 0: the log says that there is no lower neighbour. Closed.
   * - m2
     - The trimmed bench broke a gain tie to the lower code, the search to the higher.
     - minor
     - Both use ``trim.first_maximum``, which keeps the higher code.
     - ``tests/test_trim.py``. Closed.
   * - m3
     - The three command benches imported each other's deck and log helpers.
     - minor
     - ``vibtrim/bench.py`` holds them.
     - ``tests/test_bench.py``. Closed.
   * - m4
     - This table said that people read the plan.
     - minor
     - It says what was read and run.
     - This document. Closed.
   * - AW
     - The datasheet must state the source inductance, ground return included, and the coil Q over
       which S11 and NF hold after trim. On the first cut, 0.1 nH more in series with Ls gave
       -7.83 dB at the trimmed code and coils of Q 6 gave -7.87 dB, at typical.
     - serious
     - The bank units' 25 kohm DC returns (see S1) and Lg of 16.5 nH, re-centred on the extracted
       core.
     - ``make window`` at typical on the extracted core: S11 after trim -8.93 to -9.47 dB and NF
       3.00 to 3.69 dB for coils of Q 7 to 10 and for 0.1 and 0.2 nH of ground return
       (``doc/window.rst``). The datasheet states that window. No run covers coils under Q 7.
       Closed.

Findings on the drawn core
--------------------------

The drawn core at commit 4886ce1 was checked by reading its netlists, benches, model and
documents and by running the whole CI once on a clean clone, with runs of two tones, one tone and
strong signals on the trimmed circuits of that run. The plan beyond the specification was then
checked by reading, which gave P1, P2 and P4 (P3 concerns the drawing of the whole macro, which
is not done yet). The figures in the last column come from the CI run of commit 91ce8e6 (extracted
core with the schematic buffer and detector) for E1 to E5 and P1, and from the CI run of commit
85a1ed1 (the bypass gain step, with the schematic bypass leaf) for P2 and P4, unless another run
is named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 32 24

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by, and status
   * - E1
     - The model's IIP3 row was met on a model whose only nonlinearity was M1's, while the
       transistors compress first in the follower: two tones on the trimmed transistors gave
       -10.8 to -13.9 dBm against the model's -5.4 to -8.85 dBm, and the 1 dB point was near
       -22 dBm against the model's -17 dBm.
     - serious
     - The model has a cubic term for each stage that compresses (M1, the drain node, the
       follower), each from a same-corner block run, the last two at -24 dBm. Short two-tone and
       one-tone benches run the whole trimmed transistor circuit at every corner.
     - ``two_tone`` and ``one_tone`` benches, rows iip3_transistors (-12.94 dBm at worst, ss_cold)
       and p1db_high (-23.27 dBm, ss_cold); ``model`` bench, rows model_iip3_error (0.49 dB at
       worst) and model_p1db_error (0.85 dB). The model's iip3 row now reads -13.43 dBm at ss_cold.
       Closed.
   * - E2
     - The buffer's sink ran at 1.39 mA while its comment said 1.0 mA, because the replica that it
       mirrors changed under it.
     - minor
     - The sink is sized from the follower's peak load current at -24 dBm, 1.32 mA at ss_cold,
       for 1.45 mA at typical, with the current beside the device.
     - ``currents`` bench prints buffer_ma at every corner: 1.374 to 1.603 mA, 1.453 mA at
       typical. The peak load current comes from a one-tone run with the follower's drain
       current metered, outside CI. Closed.
   * - E3
     - The macro drew 9.21 mW at typical against a 6.6 mW plan, the detector 0.52 mA all the time.
     - serious
     - DETEN powers the detector down by opening its bias and branch returns, with no pull-up.
       The tester raises DETEN, waits 1 us, sweeps and lowers it.
     - Rows detector_off_ua (3.7 nA at worst, ff_hot), detector_off_gain_change (0.0058 dB),
       detector_enable_ns (175 ns at worst) and power_mission (8.39 mW at typical); the planted
       fault detector_branch_left_on is caught by detector_off_ua; ``tests/test_trim.py`` covers
       the tester's order of steps. Closed.
   * - E4
     - The trim buys 0.26 dB of gain with 7 dB of match: at typical, S11 is -9.47 dB at the trim
       code 7 and -16.55 dB at code 13.
     - minor
     - None in the design: the specification picks the code of maximum gain. The datasheet gives
       S11 by code at every corner and says so.
     - The datasheet's S11 by code, from the trimmed bench (-9.46 dB at code 7 and -16.58 dB at
       code 13 at typical). Open by the specification's rule; the -12 dB stretch row stays missed.
   * - E5
     - No bench looked at device voltages, and -20 dBm at typical took DRN to 2.43 V.
     - serious
     - A bench prints the peak abs(Vgs), abs(Vgd) and abs(Vds) of every MOSFET at -24 dBm, the
       strongest input the datasheet names for high gain. The bank's bit lines hold the switch
       gates 25 to 38 mV under the pin, and the detector's power-down keeps its gates off VDD.
     - ``voltages`` bench, row device_voltage: -30.3 mV at ff_hot and -48.8 mV at ff_cold, no
       forward-biased junction. Closed at -24 dBm; no run covers stronger inputs.
   * - E6
     - Documents misstated the search's tie and default floor, and omitted that stability assumes
       ideal supplies (a bond wire on VSS alone oscillates) and that mu's two-port keeps the mixer
       load.
     - minor
     - Documents corrected; floor 2 mV.
     - ``tests/test_trim.py``. Closed.
   * - P1
     - The power budget failed at the plan's own currents, and a 1.0 mA sink would cut the follower
       off near -25 dBm.
     - serious
     - Mission power of 8.5 mW or less at typical, the sink sized from its peak load current, and
       block currents that add up to the measured power.
     - power_mission row (8.39 mW) and the ``currents`` bench, whose blocks add up to the supply
       current within 0.001 uA at every corner. Closed.
   * - P2
     - A device-voltage limit of 1.98 V could not be met at the ff corners, where an on bank switch
       holds 1.98 V at rest.
     - serious
     - The limit is 1.95 V or the corner's supply, whichever is higher, and the strongest input is
       named from DRN's peak at ff.
     - device_voltage row at -24 dBm in high gain (-30.3 mV at worst, ff_hot) and
       device_voltage_bypass at -15 dBm in bypass (-25.0 mV, ff_hot), each with no forward-biased
       junction (row junctions_high_gain). Before the bit lines, the on switches read 2.9 and
       4.0 mV over at the ff corners, and before the bypass leaf's logic supply its inverters read
       up to 2 mV over (``doc/failures.rst``). Closed.
   * - P4
     - A 20 dB step and 10 dB of NF in bypass could not both hold at ss_hot.
     - serious
     - The step is 15 to 19 dB, set by a poly resistor under the switch. The buffer's gate stopper
       was halved to 125 ohm once the first cut showed it making a third of the output noise in
       bypass.
     - ``bypass`` bench, rows bypass_step (16.68 to 17.27 dB) and bypass_nf (7.80 dB at worst,
       ss_hot), with the noise shares by block printed; ``make crossings`` runs the same bench at
       the four crossings (``doc/crossings.rst``). Closed.
