vibtrim datasheet
=================

vibtrim is a 2.44 GHz low-noise amplifier hard macro for SKY130. It is an inductively degenerated
cascode LNA with a 4-bit capacitor bank across the input device's gate and source, which sets the
input resonance after manufacture. A source follower drives the mixer input, and a peak detector
on the follower's output gives the tester a DC level from which it picks the trim code. The gate,
source and drain coils are parts outside the macro. The macro holds no logic: the system holds the
trim code at the four B pins, and the search runs on the tester, so there is no Verilog, no
digital bench and no OpenROAD flow.

Unless a figure says otherwise, it comes from ``signoff run signoff/vibtrim.toml`` at commit
8d6ee8e. That run simulates the extracted layout of vibtrim_core (capacitance only, from Magic)
with the schematic netlists of the buffer and the detector at the five corners of the
specification, and 8 fixed mismatch seeds at typical. The two model rows come from the behavioural
model of ``doc/model.rst``, fitted in the same run. ``signoff run signoff/vibtrim_core.toml`` at the
same commit ran DRC, LVS and the core's own noise figure on the drawn core, and both runs ended in
SIGNOFF PASS.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Function
   * - RFIN
     - input
     - inner end of the gate coil Lg
   * - SRC
     - inout
     - source of the input device, to the degeneration coil Ls and ground
   * - DRN
     - inout
     - cascode drain, to the load coil Ld from VDD
   * - OUT
     - output
     - follower output, drives the mixer input (1 kohm in parallel with 150 fF)
   * - DETP, DETN
     - output
     - detector and reference levels; the tester reads DETP - DETN
   * - B3 to B0
     - input
     - trim code at CMOS levels, B3 is the MSB; a higher code adds capacitance
   * - IREF
     - input
     - 100 uA reference current into the bias mirror
   * - DETEN
     - input
     - detector enable at CMOS levels, high for on; low in the mission, so the detector draws
       no current
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Condition
     - Value
   * - Supply
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 85 C
   * - Reference current
     - 100 uA into IREF
   * - Gate coil Lg
     - 16.5 nH, Q 8 at 2.44 GHz
   * - Source inductance Ls
     - 0.05 nH with the ground return, Q 8
   * - Drain coil Ld
     - 6 nH from VDD, Q 8
   * - Load on OUT
     - the mixer input, 1 kohm in parallel with 150 fF
   * - Load on DETP and DETN
     - 2 pF each to ground, no DC current (see Detector output)
   * - Source
     - 50 ohm

Performance
-----------

Every binding row of the specification is met at every corner. "Extracted" below means the
extracted core with the schematic buffer and detector; signoff's table calls every row "on the
schematic" because the buffer and detector are not drawn.

.. list-table::
   :header-rows: 1
   :widths: 36 11 11 10 10 22

   * - Row
     - Limit
     - Worst
     - Corner
     - Margin
     - Source
   * - Voltage gain after trim, half source EMF to OUT, 2.44 GHz
     - >= 12 dB
     - 23.63 dB
     - ff_hot
     - 11.63 dB
     - extracted, AC
   * - Transient gain at code 8, -40 dBm tone
     - >= 12 dB
     - 23.32 dB
     - ss_hot
     - 11.32 dB
     - extracted, transient
   * - NF after trim, 50 ohm source
     - <= 5 dB
     - 4.13 dB
     - ss_hot
     - 0.87 dB
     - extracted, .noise
   * - Worst S11 from 2.40 to 2.48 GHz after trim
     - <= -8 dB
     - -9.14 dB
     - ss_hot
     - 1.14 dB
     - extracted, AC
   * - Least mu factor, 10 MHz to 20 GHz
     - > 1
     - 1.091
     - ss_hot
     - 0.090
     - extracted, AC
   * - Trim code against the code of maximum gain
     - <= 1 LSB
     - 0 LSB
     - every corner
     - 1 LSB
     - extracted, transient search
   * - Spare codes at either end of the bank
     - >= 2
     - 3
     - ff_cold, ff_hot
     - 1 code
     - extracted
   * - Supply power, idle, typical
     - <= 13 mW
     - 9.21 mW
     - tt
     - 3.79 mW
     - extracted, transient
   * - Detector settling to 1% after a -30 dBm tone starts
     - <= 30 ns
     - 17.69 ns
     - ss_hot
     - 12.31 ns
     - extracted, transient
   * - Trim code error, 8 mismatch seeds
     - <= 1 LSB
     - 0 LSB
     - every seed
     - 1 LSB
     - extracted
   * - NF after trim, 8 mismatch seeds
     - <= 5 dB
     - 3.48 dB
     - tt seed 6
     - 1.52 dB
     - extracted
   * - Input IP3, two tones
     - >= -15 dBm
     - -8.85 dBm
     - ff_cold
     - 6.15 dB
     - model
   * - Model gain against the transistors
     - <= 1 dB
     - 0.091 dB
     - ss_hot
     - 0.909 dB
     - model and extracted
   * - Noisy trim, code more than one LSB off
     - <= 0.1 %
     - 0 %
     - every corner
     - 0.1 %
     - extracted, with estimated noise
   * - Noisy trim, S11 above -8 dB at the trim code
     - <= 0.1 %
     - 0 %
     - every corner
     - 0.1 %
     - extracted, with estimated noise
   * - Noisy trim, sweeps refused
     - <= 0.1 %
     - 0 %
     - every corner
     - 0.1 %
     - extracted, with estimated noise
   * - NF after trim, typical (stretch)
     - <= 3.5 dB
     - 3.40 dB
     - tt
     - 0.10 dB
     - extracted
   * - Worst S11 after trim (stretch)
     - <= -12 dB
     - -9.14 dB
     - ss_hot
     - missed by 2.86 dB
     - extracted
   * - Worst S11 at code 8, before trim (stretch)
     - <= -8 dB
     - -7.39 dB
     - ff_hot
     - missed by 0.61 dB
     - extracted
   * - Gain at code 8, before trim (stretch)
     - >= 12 dB
     - 23.49 dB
     - ss_hot
     - 11.49 dB
     - extracted

The two stretch rows on S11 are not met. They gate nothing. The drawn core alone has a noise
figure of 2.47 to 3.93 dB at its code of maximum gain (worst at ss_hot), from the core_nf row of
``signoff/vibtrim_core.toml``.

.. list-table:: Figures at each corner after trim
   :header-rows: 1

   * - Corner
     - Trim code
     - Gain (dB)
     - NF (dB)
     - S11 (dB)
     - S11 one code below (dB)
     - IIP3, model (dBm)
   * - tt
     - 7
     - 24.67
     - 3.40
     - -9.47
     - -8.59
     - -7.05
   * - ss_cold
     - 4
     - 25.74
     - 2.81
     - -9.43
     - -8.39
     - -7.27
   * - ss_hot
     - 4
     - 23.69
     - 4.13
     - -9.14
     - -8.13
     - -5.40
   * - ff_cold
     - 12
     - 25.22
     - 2.57
     - -9.87
     - -9.23
     - -8.85
   * - ff_hot
     - 12
     - 23.63
     - 3.79
     - -9.82
     - -9.17
     - -8.10

.. image:: s11_trimmed.png
.. image:: gain_by_code.png
.. image:: nf_by_corner.png

The plots are drawn by ``make plots`` (``vibtrim/plots.py``) from the run folder of the sign-off
run named above. The gain plot shows the model's gain by code as dashed lines.

The model's 1 dB compression point lies at -18.9 to -15.4 dBm of input (``make model-sweep``, see
``doc/model.rst``). The model holds only a cubic term, so this is an estimate that no transistor
run has checked.

Trim procedure
--------------

Trim each part once, at 27 C and 1.8 V, with the coils and loads of the application in place:

1. Apply a -30 dBm tone at 2.44 GHz from a 50 ohm source.
2. Raise DETEN and wait 1 us for the detector to wake.
3. For each code from 15 down to 0, set the code on B3 to B0, wait 30 ns, and read DETP - DETN
   averaged over 10 us.
4. Lower DETEN, whether or not the sweep is accepted.
5. Keep the first maximum met from code 15 down. Readings within 100 uV of each other count as
   equal and go to the higher code.
6. Refuse the part if the sweep is not 16 finite readings, if it spans less than 2 mV, if its
   maximum lies within 100 uV of code 0 or 15, or if its curve has more than one peak.
7. Hold the emitted code on B3 to B0.

The procedure is ``vibtrim/trim.py``. The 30 ns wait covers the kick that a bit turning off gives
the gate: on the extracted core every step (3 to 4, 7 to 8, 8 to 7, 11 to 12) settles within
20 ns at ss_cold and typical (``make codestep``, commit 395322a, same core). A live sweep spans
9.8 mV or more at every corner.

ngspice's devices make no noise in a transient, so the trimmed bench adds an estimated reading
noise: the detector's output noise from .noise at the trim conditions without the tone, with the
carrier's noise through the detector's slope, drawn as a seeded time series at the tester's
timing and averaged as the tester does. It is 47.9 to 48.1 uV rms per reading. The bench runs the
unchanged search on 8192 noisy sweeps at each corner.

.. list-table:: Noisy trim, 8192 sweeps at each corner
   :header-rows: 1

   * - Corner
     - Reading noise (uV rms)
     - Code more than one LSB off
     - S11 above -8 dB
     - Refused
   * - tt
     - 48.1
     - 0 %
     - 0 %
     - 0 %
   * - ss_cold
     - 48.0
     - 0 %
     - 0 %
     - 0 %
   * - ss_hot
     - 48.0
     - 0 %
     - 0 %
     - 0 %
   * - ff_cold
     - 47.9
     - 0 %
     - 0 %
     - 0 %
   * - ff_hot
     - 47.9
     - 0 %
     - 0 %
     - 0 %

Detector output
---------------

Each of DETP and DETN is a pfet source follower on a 250 uA current source. Every bench loads each
output with 2 pF to ground and no resistance, so the tester's input on each must be 2 pF or less
and draw no DC current. Into 2 pF the reading settles to 1% within 10.6 to 17.7 ns of a -30 dBm
tone's start, and the step is 59 to 143 mV. The settling stays under the specification's 30 ns
up to 5 pF on each output, with 1.5 ns to spare at ss_cold, and misses it with 10 pF. The
tester's 30 ns wait after a code change and the noisy-trim figures were run with 2 pF only. A
heavier load slows the reading after each code change too, so keep the load at 2 pF or less.

.. list-table:: Settling into heavier loads, ``make detector-load`` on the design of commit 8d6ee8e
   :header-rows: 1

   * - Load on each output
     - Settling, worst corner (ns)
     - Corner
   * - 2 pF (every bench)
     - 17.69
     - ss_hot
   * - 3 pF
     - 17.40
     - ss_hot
   * - 5 pF
     - 28.53
     - ss_cold
   * - 10 pF
     - 38.03 (misses 30 ns at ss_cold, ss_hot and tt)
     - ss_hot

.. image:: detector_step.png

Application window
------------------

The input match after trim depends on the coils' Q and on the ground return in series with Ls.
The trimmed bench was run at typical with all three coils at Q 7 to 10, and at Q 8 with 0.1 and
0.2 nH of ground return (``make window``, ``doc/window.rst``, extracted core):

.. list-table::
   :header-rows: 1

   * - Coils
     - Ls with return (nH)
     - Trim code
     - S11 after trim (dB)
     - NF (dB)
   * - Q 7
     - 0.05
     - 6
     - -9.02
     - 3.69
   * - Q 8
     - 0.05
     - 7
     - -9.47
     - 3.40
   * - Q 9
     - 0.05
     - 7
     - -8.96
     - 3.19
   * - Q 10
     - 0.05
     - 8
     - -9.14
     - 3.00
   * - Q 8
     - 0.15
     - 6
     - -8.93
     - 3.45
   * - Q 8
     - 0.25
     - 6
     - -9.13
     - 3.48

Within coils of Q 7 to 10 and up to 0.2 nH of ground return, S11 after trim stays at -8.93 dB or
better and NF at typical at 3.69 dB or less. Keep the source inductance, ground return included,
at 0.25 nH or less. No run covers a larger return or coils outside Q 7 to 10.

Layout
------

vibtrim_core is drawn in Magic by ``layout/vibtrim_core.tcl`` from the kit's device generators and
measures 75.6 um by 110.9 um. The bank's plates and their dummies sit in a common-centroid array,
M1 is drawn in short fingers contacted at both gate ends (2.0 ohm of gate resistance by hand
estimate), and the coils stay outside on labelled pins. The buffer and the detector are not drawn.

.. image:: vibtrim_core_layout.png

Stability and start-up
----------------------

The least mu factor from 10 MHz to 20 GHz with 50 ohm at both ports, after trim, is 1.091 to
1.126 over the corners. It lies at 10 MHz, the sweep's lowest frequency, where mu is about
1/abs(S22) of the follower's output. Above 100 MHz it is 1.116 or more, and above 1 GHz 1.285 or
more, computed with ``vibtrim/rf.py`` from the two-port files of the same run.

No block of the macro is self-biased. The LNA and the buffer are biased from IREF through a
mirror, and the detector from a resistor and a diode-connected pfet, so each has one operating
point. The function bench ramps the supply from zero at code 8 with the tone on and reads the
gain and the idle power after the gate has settled, at every corner.
