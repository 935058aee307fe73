Design failures
===============

Each failure below was met while the design was built. Each note says where its figures come
from: the schematic, at typical unless a corner is named, or the extracted core, in ``signoff sim``
and ``signoff run`` runs of the tree as it stood before each fix.

Bank unit of two plates in series
---------------------------------

The first bank unit put two minimum MIM plates in series, for a 4.6 fF step, with 21 kohm res_high_po
DC returns on the middle node and the switch node. A unit measured 5.2 fF on and 3.4 fF off, with a
Q near 6 when on and near 1.6 when off. A DC return near the node's own reactance (about 7 kohm)
makes the unit lossy, and each poly resistor brings about 1 fF per 10 kohm of parasitic capacitance,
which fills in the series node. The fix is one minimum plate per unit, switched to SRC, for two LSBs,
with a half unit for bit 0 whose fixed plate across the switch halves the step.

False maxima at odd codes
-------------------------

The first half unit had a 3 um switch, the same as a full unit. Its capacitance step was
close to half a full unit's, but its loss step was not, so the gain curve zig-zagged by about 0.03 dB
between odd and even codes. Near the peak the curve moves by only 0.005 dB a code, so the search
refused the sweep ("reading falls from code 6 to 7 before the peak at 8"). The fix sizes the half
unit's switch, fixed plate and DC return so that both its capacitance and its loss steps are half a
full unit's, checked in a one-unit AC run.

S11 missed at the hot corners
-----------------------------

With 3 um switches and 200 kohm DC returns, a unit was lossier on than off. The loss across the gate
then rose with the code and tilted the gain curve towards the capacitive side, where S11 is worse.
The whole circuit ran at -8.11 dB at typical, -7.58 dB at ss_hot and -7.81 dB at ff_hot after trim,
where switch resistance is higher. The fix uses 5 um switches and 75 kohm DC returns, so an off unit
is the lossier one (1.3 uS more per full unit). The gain peak moved about two codes towards
resonance, and Lg was raised from 22.95 to 23.6 nH to bring the peak back to code 8. The s11 row
then met -8 dB at every corner (worst -8.67 dB at ss_hot), at a cost of about 0.07 dB of NF.

Idle current read too early
---------------------------

The function bench first read the idle current at 400 and 600 ns, and the two readings differed by
2%. The gate settles through R_B and the DC block with a time constant near 70 ns, and 5 time
constants leave a few millivolts on the gate, which is several percent of M1's current. The bench
now reads at 700 and 900 ns, and the readings agree within 0.08%.

Buffer current three times too high
-----------------------------------

The buffer's sink was first sized as a copy of a 4 um finger reference, while the core's mirror
uses 2.4 um fingers, so the sink drew 3.3 mA and the supply power read 12.4 mW. The sink is now
eight 2.4 um fingers, and its higher drain voltage brings it to 1.0 mA.

A test too loose to fail
------------------------

The centre study's closed-form test first compared femtofarads with ``pytest.approx`` and its
default absolute tolerance of 1e-12, so it passed with the search pinned at the edge of its range
(138 fF against 172.7 fF). The tests now set ``abs=0``, and the search raises when the peak lies at
its bound.

Detector flicker noise
----------------------

The first detector rectified in a 10 um by 0.15 um nfet in weak inversion and mirrored its current
through pfets into a 50 kohm load. Its output noise at 10 kHz was 2.6 uV/sqrt(Hz), 91% of it the
input nfets' flicker noise, so a reading averaged for 10 us carried 429 uV rms of noise against a
budget of 145 uV (0.003 dB of gain on a 210 mV reading), and longer averages did not help. The
detector now rectifies in 5.5 um by 0.25 um pfets that drive 60 kohm loads directly, couples OUT
through 185 fF with the bottom plate on the gate, and biases both gates from an 8:1 replica through
one undecoupled midpoint. The ratio of reading to noise improved 3.1 times and the mismatch offset
fell from 66 to 23 mV (16 seeds at typical), but the noise is still over its budget, so the tester's
averaging time stays open.

Bank switch nodes loaded by long lines
--------------------------------------

The first compact drawing of the core put the bank's plates in a ring of dummies under M1, and each
unit's switch and DC-return resistor in one of two slot rows below the array, joined to its plate's
bottom plate by a metal2 line with jogs (one such node had 20 um2 and 100 um of perimeter on
metal2). Extraction gave the switch nodes 2.9 to 6.0 fF to VSS, 1.1 to 1.4 fF to SRC and 0.6 to
1.0 fF to GATE, 6.2 to 10.1 fF in all. An off unit is its plate in series with that node, so the
bank's capacitance at GATE (an AC current into GATE at 2.44 GHz, typical) stepped by 2.30 fF per
LSB instead of the schematic's 2.79 fF, with single steps from 1.6 to 2.8 fF. The fix draws each
unit beside its plate. The two active rows are pulled apart, with a dummy on every plate's outer
side, and each unit's band lies between its row and the bit tracks at the middle: the switch on
its side under the plate's edge, its drain taken to the bottom plate by one via stack, and the
resistor beyond it with its near head under that stack. A full unit's node now has 0.74 um2 and
6.1 um of perimeter on metal2 and 3.7 fF in all, about 1.0 fF more than a lone plate and switch
extract to, and the half unit's 6.3 fF (1.35 fF more than
its plate, fixed plate and twice-wide switch). The step is 2.63 fF per LSB, single steps 2.15 to
2.74 fF, at the same capacitance at code 0. The price is a second GATE strap on metal4, run to the
DC block's top plate, which adds 4.7 fF to GATE. The resistors stay res_high_po: in a DC run with
the kit's model, res_xhigh_po of the same resistance reads 75.0 kohm at -40, 27 and 85 C, so
ngspice drops its temperature coefficient.

Trim code spread by small bank plates
-------------------------------------

The bank's units first used 2 um by 2 um MIM plates. The kit gives cap_mim_m3_1 an area capacitance
that moves by 11.5% between its cap corners and an edge term dw of 0.15 um that moves by 0.095 um,
and on so small a plate the two add up to about +22% at cap_high and -19% at cap_low. In a study on
an emulated extraction of the core, the code of maximum gain spread over 10 to 11 codes between high
and low passives, which leaves no room for two spare codes at each end of the 16. The same study
gave about 7 codes with plates of 2.4 um by 2.4 um, because the step then grows against the bank's
fixed capacitance.

The fix draws every bank plate, dummies included, at 2.4 um by 2.4 um. Against the larger plate a
5 um switch's on-resistance reads 3.0% of the plate's reactance, so the full unit's switch is 5.5 um
(2.7%). The half unit keeps its 2.4 um plate, and its fixed plate (2.6 um by 2.6 um), switch
(11.02 um) and DC return (39.95 um) are sized again so that both of its steps are half a full
unit's within 1%. The one-unit AC run (`make bank-unit`, 2.44 GHz, typical) gives:

====== ======== ========= ======== ========= ========== =========
Unit   C on     C off     C step   G on      G off      G step
====== ======== ========= ======== ========= ========== =========
Full   12.99 fF 4.32 fF   8.67 fF  5.454 uS  5.623 uS   -0.170 uS
Half   13.00 fF 8.67 fF   4.33 fF  2.714 uS  2.799 uS   -0.085 uS
====== ======== ========= ======== ========= ========== =========

The schematic's step is 4.34 fF per LSB instead of 2.80 fF. Note that an off unit is now lossier
than an on unit by only 0.17 uS, against 1.59 uS with the 2 um plate, because the on unit's loss
grows with the square of its plate's capacitance. The half unit's loss step is that small difference halved, so
0.01 um on its switch moves it by almost 2%.

The drawing keeps each switch beside its plate. The plate pitch is 7.5 um across and 4.0 um down,
every row of the bands moves 0.2 um out with the plate's edge, and the rows below the top dummy row
move down by up to 1.2 um, so the core stays 75.6 um by 110.9 um. On the extracted core (typical) a full unit's switch node
reads 4.1 to 4.2 fF and the half unit's 7.1 fF, against 3.7 and 6.3 fF before. The bank's
capacitance at GATE steps by 4.12 fF per LSB (single steps 3.53 to 4.30 fF), and code 0 reads
234.6 fF instead of 225.0 fF. The core bench gives an NF of 4.68 dB at ss_hot, against 4.51 dB with
the 2 um plates. In both layouts the whole circuit's gain peaks at code 0 at typical on the
extracted core, so the input loop must be centred again before the trim rows can be judged.

Drain and source columns over the gate straps
---------------------------------------------

The first drawing of M1 was one device of 60 fingers. Its drain and source columns rose and fell
on metal2 across the metal1 gate straps at both finger ends, and the metal4 feed stacks stood
between those columns. Each crossing couples about 0.15 fF. With the gate lines cut from the bank
and the DC block, a capacitance-only extraction of the core gave M1's gate network 21.6 fF to VSS,
12.3 fF to SRC and 12.3 fF to D1, where Miller multiplies the last. The extracted core's noise
figure (``core_nf``) read 4.49 dB at ss_hot.

M1 is now three segments of 20 fingers. Over the diffusion, D1 runs on a metal2 rail along the
middle of the fingers and SRC on a rail along their lower edge, and both leave through the gaps
between segments, so no drain or source metal crosses a strap. Each strap is fed from metal4 by
via stacks at its two ends, and the metal1 strap sits on the outer row of poly contacts. The gate
network now has 19.9 fF to VSS, 10.8 fF to SRC and 6.1 fF to D1, and ``core_nf`` reads 4.32 dB at
ss_hot. Most of what is left belongs to the poly straps at both finger ends, about 10 fF to VSS.
The hand estimate of the gate resistance is 2.0 ohm. A single row of poly contacts takes 1.3 fF
more off VSS but raises it to 2.4 ohm.

Gate coil centred on the schematic
----------------------------------

The gate coil was first centred on the schematic, with 8 fF of estimated wire load on GATE, at
23.6 nH. On the first drawing the extracted core peaked at code 0 at every corner, with Im(Zin)
at code 0 between +50 and +68 ohm (``codes`` bench, each corner). The drawn gate node carried
62 fF beyond the schematic to everything but RFIN (30 fF to VSS, 13 fF to SRC and 12 fF to D1),
and the switch nodes of the bank another 3 to 6 fF each. With the coil re-centred at 16 nH the
peak came back near code 8 at typical, but S11 at the gain peak fell from about -8.7 dB to between
-6.9 and -7.2 dB. The code of maximum gain lies where the loop's reactance is -R^2/(wL), R being the
source and the loop's losses in series, so a smaller coil takes the peak further from the match.
The bank and M1 were redrawn to cut the gate's capacitance (see the notes above), and the coil was
centred again on the extracted core at 16 nH. S11 after trim was still short of -8 dB, from
-6.92 dB at typical to -7.64 dB at ss_cold (trimmed bench, extracted core, commit 2bc8fd3). An
emulated extraction, with the gate's couplings to D1 and SRC cut to about a quarter, to VSS by 40%
and the switch nodes' to a quarter, centred at 18.5 to 20 nH and gave -8.0 to -9.0 dB at the gain
peak (``codes`` bench), so about 60 fF less on the gate would be needed. The next note gives the fix.

S11 at the gain peak of the extracted core
------------------------------------------

After the second redraw S11 after trim read -6.92 to -7.64 dB on the extracted core at 16 nH
(see the note above). Two ways out were run on copies of the extracted netlist at commit 2bc8fd3,
each with the ``codes`` bench over Lg and the trimmed bench at tt and ss_hot:

- A narrower M1, which frees gate capacitance for a larger coil. 40 fingers centred near 19 nH
  and 30 fingers (3 mA kept by a one-finger replica) near 21 nH. S11 at the gain peak reached only
  -7.9 to -8.9 dB, because the band edge 40 MHz below adds reactance in proportion to the coil and
  one LSB is a larger share of a smaller Ctot. With 30 fingers at 21 nH NF rose from 3.24 to
  3.92 dB at typical and from 3.90 to 4.67 dB at ss_hot, and S11 read -7.91 dB at ss_hot.
- A stronger fall of the gate's loss with the code. The bank units' DC returns were cut from
  81 kohm to a half, a quarter and an eighth. The gain peak moved towards resonance, and S11 at
  the peak at typical and 16.5 nH went from -6.9 dB to -8.4, -10.4 and -13.4 dB. NF at typical
  rose to 3.42 dB (a quarter, 16.5 nH) and 3.65 dB (an eighth, 17 nH), and at ss_hot to 4.19 and
  4.54 dB.

The fix is the second: each full unit returns its switch node to SRC through 25 kohm, and the half
unit's fixed plate (2.46 um) and return (12.6 kohm) keep its capacitance and loss steps at half a
full unit's (``make bank-unit``: 0.5002 and 0.5008). An off unit is now lossier than an on unit by
14.2 uS at 2.44 GHz. 21 kohm gave 1.1 dB more S11 at typical but NF 3.46 to 3.51 dB there, against
the 3.5 dB stretch row. The coil is re-centred at 16.5 nH. S11 after trim is now -9.14 dB at worst
(ss_hot) and -8.13 dB one code below it, with NF 4.13 dB at ss_hot and 3.40 dB at typical
(``signoff run signoff/vibtrim.toml``, extracted core, commit 395322a).

Fingers of 0.5 um
-----------------

M1 was tried as 120 fingers of 0.5 um, for a lower gate resistance. On the schematic, where the
kit's model has no gate resistance, it cost 0.1 dB of NF at ss_hot against 60 fingers of 1 um with
no gain in return, and in the drawing it would double the poly straps' capacitance. M1 keeps 1 um
fingers, and its gate resistance is carried as a hand estimate in the ``gate-resistance`` run.

Drain tank of 6 nH and the cascode
----------------------------------

Raising the drain coil from 3 to 6 nH at the same tank Q doubled the tank's impedance and cut the
buffer's share of the output noise from 10% to 3%. It also let more of the tank's detuning over
the MIM corners reach D1, and M1's Miller capacitance with it, so the trim code moved with the
drain tank. A cascode of twice M1's width at L 0.3 um holds D1 harder, and the code spread from
high to low MIM at ss_hot fell from 9 to 8 codes on the schematic.

Detector into the tester
------------------------

The detector's outputs first saw about 140 kohm, and the bench loaded them with 5 fF. With 2 pF of
tester on DETP and DETN, a reading would take microseconds to settle. Each output is now driven by
a pfet source follower (45 um, body tied to its source) on a 250 uA current source, with 20 kohm
and 64 fF ahead of its gate. Into 2 pF the detector settles within 17.4 ns at every corner (the
``detector`` bench), with at least 782 mV of headroom on the followers and 365 mV on the current
sources.

Gate resistance estimate
------------------------

The first estimate beside XM1 was 0.9 ohm: finger poly and two rows of poly contacts. It left out
the 0.075 um poly neck at each finger end, the strap between the diffusion and the contacts, and
the metal and vias of the feed. Counted in full for the first drawing, it comes to 2.3 to 2.4 ohm.
The redrawn M1 moves its first contact row to 0.19 um from the diffusion and feeds each strap at
both ends, and its full estimate is 2.0 ohm. The ``gate-resistance`` run carries that figure.

R_B's noise on the extracted core
---------------------------------

The trimmed bench looked up R_B's noise under its schematic name, ``xrb``, so on the extracted core,
whose devices Magic numbers, it stopped after the NF with a KeyError. It now finds R_B as the one
res_high_po between VBN and the gate, under whatever name it has, and sums the kit's wrapper of
res_high_po_0p35 one level down. Tests cover a schematic, an extracted netlist and a netlist with
no such resistor or two.

Model's gain against the code
-----------------------------

The first model lumped the DC block with the gate's capacitance into one Ctot per code, with gm
written per volt across it. Its gain at the transistors' code of maximum gain agreed within
0.03 dB, but its own peak lay at codes 9, 5, 5, 15 and 14 against the transistors' 7, 4, 4, 12
and 12 (tt, ss_cold, ss_hot, ff_cold, ff_hot), because the DC block's share of the loop's
voltage changes with the code. The model now keeps the DC block as a series capacitor and Ctot as
Cgs plus the bank, each with its own loss, and drives the drain current from the voltage across
Ctot, which is vgs. gm then comes straight from the low-level run (18.08 mS at tt, against
17.92 mS from the AC run), and the model's peak lies at codes 8, 5, 4, 13 and 13.

A starved device refused by the two-tone bench
----------------------------------------------

The two-tone bench first took its intercept at -40, -35 and -30 dBm only. With the planted
replica slip, M1 runs near weak inversion, its gain expands, and the tone's slope read 1.068, so
the bench stopped instead of printing a figure, which signoff counts as no catch. The bench now
runs the tones from -70 to -30 dBm and takes the intercept on the three highest levels in a row
whose slopes are 1 and 3. The design's own corners still use -40 to -30 dBm.

Planted slips that no model row caught
--------------------------------------

The model's rows have room: IIP3 is -8.85 dBm or better against -15 dBm, and the model follows a
changed block because it is fitted from the blocks at every run. These slips were tried on the
schematic with the ``model`` bench, and none failed a model row: the mirror resistor XRT a
decade low (IIP3 -11.7 dBm at worst, gain error 0.13 dB), the replica ten times wider, which runs
M1 at a tenth of its current (IIP3 -11.3 dBm at typical, with the gain at 9 dB), the buffer's sink with 1 um fingers (0.03 dB),
and the buffer's sink biased from IREF instead of VBN (0.14 dB). The planted model slip is the
replica drawn as wide as M1, which starves M1 and takes IIP3 to -17.0 to -19.2 dBm on the
extracted core. Drawn at that width, the replica at its own place shorted VBN to the substrate,
so the slip also moves it 14.5 um up.

Products read high with the trimmed bench's time step
-----------------------------------------------------

The first two-tone runs on the transistors used the trimmed bench's settings, gear with steps of
at most 1/64 of a period. The third-order products at -40 dBm per tone then read up to 1 dB high
against gear at 1/512 of a period, because gear's damping error at the tones leaks into the
product bins. Trapezoidal steps of 1/128 of a period agree with gear at 1/512 within 0.05 dB on
the extracted core at typical, and every linearity run now uses them.

The model's cubic terms fitted at the trim tone
-----------------------------------------------

The drain node's and the follower's cubic terms were first taken from strong-signal block runs at
DRN's swing with -30 dBm at the input. The model then read IIP3 0.84 dB and the 1 dB point 1.84 dB
above the transistors at typical (extracted core, ``signoff sim`` of the ``model`` bench). Both
stages compress harder as the swing grows, so fits at -36 and -40 dBm made it worse (IIP3 1.12 and
1.22 dB high). Fitted at -24 dBm, the strongest input the datasheet names, the model reads 0.25 and
0.75 dB above at typical. At -21 dBm it read the 1 dB point within 0.52 dB but IIP3 1.50 dB low.

The model bench stopped on the starved-device fault
---------------------------------------------------

With the planted replica slip, M1 is starved and the whole circuit's gain expands by 11 to 13 dB
from -16 to -9 dBm at typical, so the model bench's search for the transistors' 1 dB point found
none and raised. signoff then voided every figure of the bench, the model's IIP3 among them, and
the fault's row was not measured (``signoff sim`` of the ``model`` bench on a patched copy). The
bench now prints a line and leaves out the two 1 dB figures when either run holds no 1 dB point,
and the model's IIP3 of -17.54 dBm fails its row as before.

The first CI run with that fix still lost the fault at ss_hot. The starved model's one tone ran to
-10 dBm, where its cubic terms overtake the linear ones, and ngspice stopped on a time step too
small, so the model bench exited with an error and signoff again had no IIP3 to judge. The model's
one tone now stops at -14 dBm, a failed model run is reported like a missing 1 dB point, and the
fault reads -17.04 dBm at ss_hot (``signoff sim`` of the ``model`` bench on a patched copy).

The buffer's sink sized by accident
-----------------------------------

The sink's comment said 1.0 mA while it drew 1.39 mA at typical, because the replica that its
mirror copies went from 2.4 um to 1 um fingers when M1 was redrawn. With the follower's drain
current metered, one tone of -24 dBm on the trimmed circuit at ss_cold (extracted core) took it
down to 0.06 mA, so the follower was at the edge of cut-off at the strongest input the datasheet
names. The sink now has 2.5 um fingers, for 1.45 mA at typical and 1.41 mA at ss_cold, where the
follower's current dips to 0.09 mA. A ninth finger would take the mission power over 8.5 mW.

Bank switch gates at the supply
-------------------------------

At the ff corners an on bank switch held its gate at the trim pin's 1.98 V while SRC and its
plate side swung a few mV below ground, 4.0 mV over the device-voltage limit at ff_hot and 2.9 mV
at ff_cold at -24 dBm (extracted core, ``voltages`` bench). A gate at the pin's DC level sits on
the limit itself, so any swing passes it. A 44 kohm poly resistor in series with each switch gate
let the gate follow the RF, but one gate cannot follow both SW and SRC across Ron, and the switch
still read 1.5 and 0.8 mV over on the schematic core. The fix drops each bit line 25 to 38 mV
through a 3 kohm poly resistor into a weak diode-connected nfet to SRC, so the switches now sit
30 and 49 mV under the limit.

The first layout of those bit lines failed LVS, because the pull-down sources reached VSS only
through the substrate, and DRC rpm.2, because two resistor implants stood 0.24 um apart against
0.84 um. The sources now run on metal1 to the SRC line, and the resistors are 3.0 um apart.

The detector's power-down pulled its gates to VDD
-------------------------------------------------

The first power-down opened the detector's bias return and pulled the bias node to VDD with a
pfet. With DETEN low at -24 dBm, the input pfet's gate then rode OUT's swing through XC2 on top of
VDD over a drain at 0 V, 2.25 V across gate and drain at ff_hot and 2.30 V at ff_cold, and the
pull-up, the open switch and both output followers each had the full 1.98 V across two terminals
with a few mV of ripple on top (``voltages`` bench, extracted core). The fix drops the pull-up,
returns both branch loads through the same switch as the bias, and stacks that switch under an
nfet whose gate is held at VDD. With DETEN low the bias node floats a subthreshold Vgs below VDD,
the detector draws 4 nA at ff_hot, and at the ff corners no device in the macro passes 1.95 V.

The enable bench's two transients
---------------------------------

The first enable bench compared two separate transients at the trim bench's tolerances, and cost
190 s of CPU at typical, because ngspice held its steps near 2.5 ps over 263 ns. It now runs once,
with a second detector on OUT that is on from the start as the reference, at a reltol of 1e-4 in
that bench alone, for 44 to 67 s per corner. The second detector lowers the reading by 1.7 to
2.7 %.

The bypass shunt's first cut loaded the tank
--------------------------------------------

The first shunt put its poly resistor between the DC block and the switch. Off, the switch's
drain capacitance then reached DRN through that resistor, and with the switch's gate held hard at
VSS the leaf loaded DRN with 120 fF and 0.23 mS at typical (AC run of the leaf alone), a twentieth
of the tank's own loss. High-gain gain fell about 1 dB and NF at ss_hot rose 0.1 dB over the
linearity issue's run (whole circuit in AC and .noise, extracted core). The resistor now sits
under the switch, between its source and VSS, so the drain capacitance reaches DRN without a
resistor in series, and the off state costs 0.06 mS. XCD is smaller by the leaf's 95 fF.

The follower's gate stopper dominated NF in bypass
--------------------------------------------------

With the shunt on, every noise source after DRN rises against the signal by the step. The
buffer's 250 ohm gate stopper then made 37% of the output noise in bypass, the follower and its
sink another 25%, and NF in bypass reached 8.9 dB at ss_hot with a step of only 14.3 dB (first
cut, extracted core). The stopper is now 125 ohm, four resistors in parallel, which still keeps
the follower's input conductance above -17 uS from 10 MHz to 20 GHz against 2.3 mS or more on
DRN, and mu above 1.09. NF in bypass is 7.8 dB at ss_hot with a step of 16.9 dB, and NF in high
gain fell by 0.04 to 0.08 dB.

The bypass switch's gate at the supply
--------------------------------------

With the gate driven hard to VDD, the shunt current swung the switch's source about 0.1 V at
-15 dBm in bypass, and Vgs peaked at 2.08 V at ff_cold (``bypass_voltages`` bench). The inverters
that drive the gate sat at the rails, so the ripple that reached their nodes took them 0.2 to
2 mV past 1.98 V in both modes. The gate is now fed through 10 kohm and follows its channel,
with 100 fF on the driver's side, and the two inverters run from a logic supply held under VDD
by 10 kohm into a weak diode-connected pulldown, with the BYP pin reaching them the same way
through 3 kohm. At the ff corners every device of the leaf now stays 32 mV or more under the
limit at -15 dBm in bypass and at -24 dBm in high gain.

The crossings' configuration kept a typical-only row
----------------------------------------------------

``make crossings`` and ``make window`` write a copy of the locked limits with their own corners in
place of the specification's, and removed the rows' corners lists only from that copy. The
mission-power row of ``signoff/vibtrim.toml`` is limited to typical in the configuration itself,
so from the linearity issue on, signoff refused both configurations because they named no corner
tt. The copy of the configuration now leaves out its own rows that name their corners, so the
mission power is judged at typical only, as its budget states.

The starved-replica fault lost at ss_hot again
----------------------------------------------

In the CI run of commit 501c189 the model bench, run on the copy with the planted fault
replica_as_wide_as_m1, printed the model's IIP3 at ss_hot (-22.4 dBm, under the row's -15 dBm) and
then met a time step too small in the model's one tone, which M1's new quadrature cubic makes
stiff when M1 is starved. The bench left out the 1 dB figures as designed, but its message quoted
ngspice's own failure lines, and signoff took every figure of that run as missing, so the fault
was not caught. The message now names the run's log instead of quoting it; a ``signoff sim`` of
the model bench at ss_hot on the patched copy then misses the iip3 row at -22.37 dBm.
