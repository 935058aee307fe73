vibtrim datasheet
=================

vibtrim is a 2.44 GHz low-noise amplifier hard macro for SKY130. It is an inductively degenerated
cascode LNA with a 4-bit capacitor bank across the input device's gate and source, which sets the
input resonance after manufacture. A source follower drives the mixer input, and a peak detector
on the follower's output gives the tester a DC level from which it picks the trim code. A switched
shunt across the drain tank gives a gain step of about 17 dB for strong signals (BYP). The gate,
source and drain coils are parts outside the macro. The macro holds no state: the system holds the
trim code at the four B pins and the mode at BYP, and the search runs on the tester, so there is
no Verilog, no digital bench and no OpenROAD flow. Two inverters drive the bypass switch.

Unless a figure says otherwise, it comes from ``signoff run signoff/vibtrim.toml`` in the CI run
of commit 85a1ed1 (``.ci/run`` on a clean clone). That run simulates the extracted layout of
vibtrim_core (capacitance only, from Magic) with the schematic netlists of the buffer, the
detector and the bypass leaf at the five corners of the specification, and 8 fixed mismatch seeds at typical. The
model rows come from the behavioural model of ``doc/model.rst``, fitted in the same run.
``signoff run signoff/vibtrim_core.toml`` in the same CI run ran DRC, LVS and the core's own noise
figure on the drawn core, and both runs ended in SIGNOFF PASS.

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
     - trim code at CMOS levels, B3 is the MSB; a higher code adds capacitance. A pin held high
       draws 5.5 to 13 uA into SRC through its bit line
   * - IREF
     - input
     - 100 uA reference current into the bias mirror
   * - DETEN
     - input
     - detector enable at CMOS levels, high for on; low in the mission, so the detector draws
       no current
   * - BYP
     - input
     - gain step at CMOS levels, high for bypass (see Gain step); low during trim. Held high it
       draws 4 to 13 uA into VSS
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

Every binding row is met at every corner. "Extracted" below means the extracted core with the
schematic buffer, detector and bypass leaf. signoff's table calls every row "on the schematic"
because those three are not drawn. The rows below the specification's own come from the budgets
of the work beyond it (linearity on transistors, device voltages, detector power-down, mission
power and the gain step).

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
     - 23.84 dB
     - ff_hot
     - 11.84 dB
     - extracted, AC
   * - Transient gain at code 8, -40 dBm tone
     - >= 12 dB
     - 23.73 dB
     - ss_hot
     - 11.73 dB
     - extracted, transient
   * - NF after trim, 50 ohm source
     - <= 5 dB
     - 4.07 dB
     - ss_hot
     - 0.93 dB
     - extracted, .noise
   * - Worst S11 from 2.40 to 2.48 GHz after trim
     - <= -8 dB
     - -9.14 dB
     - ss_hot
     - 1.14 dB
     - extracted, AC
   * - Least mu factor, 10 MHz to 20 GHz, with the mixer load kept on OUT inside the two-port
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
     - >= 2 codes
     - 3 codes
     - ff_cold, ff_hot
     - 1 codes
     - extracted
   * - Supply power, idle, typical, DETEN low
     - <= 13 mW
     - 8.42 mW
     - tt
     - 4.58 mW
     - extracted, transient
   * - Detector settling to 1% after a -30 dBm tone starts
     - <= 30 ns
     - 17.65 ns
     - ss_hot
     - 12.35 ns
     - extracted, transient
   * - Trim code error, 8 mismatch seeds
     - <= 1 LSB
     - 0 LSB
     - every seed
     - 1 LSB
     - extracted
   * - NF after trim, 8 mismatch seeds
     - <= 5 dB
     - 3.41 dB
     - tt sample 1
     - 1.59 dB
     - extracted
   * - Input IP3, two tones
     - >= -15 dBm
     - -13.76 dBm
     - ss_cold
     - 1.24 dB
     - model
   * - Model gain against the transistors
     - <= 1 dB
     - 0.09 dB
     - ss_hot
     - 0.91 dB
     - model and extracted
   * - Noisy trim, code more than one LSB off
     - <= 0.1 %
     - 0 %
     - every corner
     - 0.10 %
     - extracted, with estimated noise
   * - Noisy trim, S11 above -8 dB at the trim code
     - <= 0.1 %
     - 0 %
     - every corner
     - 0.10 %
     - extracted, with estimated noise
   * - Noisy trim, sweeps refused
     - <= 0.1 %
     - 0 %
     - every corner
     - 0.10 %
     - extracted, with estimated noise
   * - IIP3 of the transistors, -40 dBm per tone
     - >= -15 dBm
     - -13.03 dBm
     - ss_cold
     - 1.97 dB
     - extracted, transient
   * - Input 1 dB compression point of the transistors
     - >= -25 dBm
     - -23.46 dBm
     - ss_cold
     - 1.54 dB
     - extracted, transient
   * - Model IIP3 against the transistors, -40 dBm per tone
     - <= 1 dB
     - 0.73 dB
     - ss_cold
     - 0.27 dB
     - model and extracted
   * - Model 1 dB point against the transistors
     - <= 1 dB
     - 0.82 dB
     - tt
     - 0.18 dB
     - model and extracted
   * - Peak device voltage over max(1.95 V, supply), -24 dBm
     - <= 0 mV
     - -30.27 mV
     - ff_hot
     - 30.27 mV
     - extracted, transient
   * - Junctions forward-biased past the model's range, -24 dBm
     - <= 0
     - 0.000
     - every corner
     - 0.000
     - extracted, transient
   * - Detector supply current, DETEN low
     - <= 1 uA
     - 0.0037 uA
     - ff_hot
     - 1.00 uA
     - schematic detector, transient
   * - Change of OUT's gain between DETEN high and low
     - <= 0.05 dB
     - 0.01 dB
     - ff_cold
     - 0.04 dB
     - extracted, AC
   * - Detector settling after DETEN rises, -30 dBm tone on
     - <= 1000 ns
     - 175 ns
     - ss_cold, ss_hot
     - 825 ns
     - extracted, transient
   * - Supply power in high gain, DETEN low, typical
     - <= 8.5 mW
     - 8.42 mW
     - tt
     - 0.08 mW
     - extracted, transient
   * - Gain step, high gain minus bypass
     - 15 to 19 dB
     - 16.68 dB
     - ff_hot
     - 1.68 dB
     - extracted, AC
   * - Worst S11 from 2.40 to 2.48 GHz in bypass
     - <= -8 dB
     - -8.51 dB
     - ss_hot
     - 0.51 dB
     - extracted, AC
   * - Code of maximum gain in bypass against the held code
     - <= 1 LSB
     - 1 LSB
     - tt, ss_cold, ff_cold, ff_hot
     - 0 LSB
     - extracted, AC
   * - Least mu factor in bypass, 10 MHz to 20 GHz, with the mixer load kept on OUT inside the
       two-port
     - > 1
     - 1.091
     - ss_hot
     - 0.091
     - extracted, AC
   * - NF in bypass, 50 ohm source
     - <= 10 dB
     - 7.80 dB
     - ss_hot
     - 2.20 dB
     - extracted, .noise
   * - IIP3 of the transistors in bypass, -40 dBm per tone
     - >= -10 dBm
     - -8.76 dBm
     - ff_cold
     - 1.24 dB
     - extracted, transient
   * - Input 1 dB compression point in bypass
     - >= -20 dBm
     - -17.74 dBm
     - ff_cold
     - 2.26 dB
     - extracted, transient
   * - Mode change, OUT within 0.5 dB, -30 dBm tone on
     - <= 100 ns
     - 17.13 ns
     - ss_cold
     - 82.87 ns
     - extracted, transient
   * - Peak device voltage over max(1.95 V, supply), -15 dBm in bypass
     - <= 0 mV
     - -25.04 mV
     - ff_hot
     - 25.04 mV
     - extracted, transient
   * - Model gain in bypass against the transistors
     - <= 1 dB
     - 0.11 dB
     - ss_hot
     - 0.89 dB
     - model and extracted
   * - Model IIP3 in bypass against the transistors, -40 dBm per tone
     - <= 1 dB
     - 0.26 dB
     - ss_hot
     - 0.74 dB
     - model and extracted
   * - NF after trim, typical (stretch)
     - <= 3.5 dB
     - 3.35 dB
     - tt
     - 0.15 dB
     - extracted
   * - Worst S11 after trim (stretch)
     - <= -12 dB
     - -9.14 dB
     - ss_hot
     - missed by 2.86 dB
     - extracted
   * - Worst S11 at code 8, before trim (stretch)
     - <= -8 dB
     - -7.40 dB
     - ff_hot
     - missed by 0.60 dB
     - extracted
   * - Gain at code 8, before trim (stretch)
     - >= 12 dB
     - 23.76 dB
     - ff_hot
     - 11.76 dB
     - extracted

The two stretch rows on S11 are not met. They gate nothing. The drawn core alone has a noise
figure of 2.45 to 3.94 dB at its code of maximum gain (worst at ss_hot), from the core_nf row of
``signoff/vibtrim_core.toml``.

.. list-table:: Figures at each corner after trim
   :header-rows: 1

   * - Corner
     - Trim code
     - Gain (dB)
     - NF (dB)
     - S11 (dB)
     - S11 one code below (dB)
   * - tt
     - 7
     - 24.94
     - 3.35
     - -9.46
     - -8.58
   * - ss_cold
     - 4
     - 26.09
     - 2.78
     - -9.42
     - -8.38
   * - ss_hot
     - 4
     - 24.06
     - 4.07
     - -9.14
     - -8.13
   * - ff_cold
     - 12
     - 25.41
     - 2.53
     - -9.87
     - -9.23
   * - ff_hot
     - 12
     - 23.84
     - 3.72
     - -9.83
     - -9.18

.. image:: s11_trimmed.png
.. image:: gain_by_code.png
.. image:: nf_by_corner.png

The plots are drawn by ``make plots`` (``vibtrim/plots.py``) from the run folder of the sign-off
run named above. The gain plot shows the model's gain by code as dashed lines.

S11 by code
~~~~~~~~~~~

The trim picks the code of maximum gain, as the specification asks. The gain peak is flat, and the
input match keeps improving for several codes above it, so at every corner a code or more above
the trim code gives a deeper match for a fraction of a dB of gain. At typical, code 13 reaches
-16.57 dB for 0.25 dB less gain than code 7. The trim does not trade gain for match, so the
stretch row of -12 dB stays missed. The table gives the worst S11 from 2.40 to 2.48 GHz and the
gain against the trim code's, from the trimmed bench of the run named above.

.. list-table:: Worst S11 (dB) / gain against the trim code (dB), by code
   :header-rows: 1

   * - Code
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
     - ff_hot
   * - 0
     - -5.01 / -0.40
     - -5.90 / -0.20
     - -5.71 / -0.17
     - -4.45 / -0.75
     - -4.35 / -0.67
   * - 1
     - -5.48 / -0.30
     - -6.63 / -0.11
     - -6.42 / -0.09
     - -4.75 / -0.63
     - -4.65 / -0.56
   * - 2
     - -5.97 / -0.21
     - -7.42 / -0.05
     - -7.19 / -0.04
     - -5.05 / -0.54
     - -4.96 / -0.47
   * - 3
     - -6.54 / -0.14
     - -8.38 / -0.01
     - -8.13 / -0.01
     - -5.40 / -0.44
     - -5.31 / -0.38
   * - 4
     - -7.14 / -0.08
     - -9.42 / +0.00 (trim)
     - -9.14 / +0.00 (trim)
     - -5.76 / -0.35
     - -5.67 / -0.30
   * - 5
     - -7.85 / -0.04
     - -10.70 / -0.01
     - -10.38 / -0.02
     - -6.17 / -0.27
     - -6.08 / -0.23
   * - 6
     - -8.58 / -0.01
     - -12.10 / -0.05
     - -11.74 / -0.05
     - -6.58 / -0.21
     - -6.49 / -0.17
   * - 7
     - -9.46 / +0.00 (trim)
     - -13.87 / -0.11
     - -13.45 / -0.12
     - -7.06 / -0.15
     - -6.97 / -0.12
   * - 8
     - -10.27 / -0.00
     - -15.62 / -0.18
     - -15.19 / -0.19
     - -7.48 / -0.10
     - -7.40 / -0.08
   * - 9
     - -11.36 / -0.02
     - -17.94 / -0.29
     - -17.57 / -0.30
     - -8.03 / -0.06
     - -7.96 / -0.04
   * - 10
     - -12.48 / -0.06
     - -16.75 / -0.40
     - -17.95 / -0.42
     - -8.59 / -0.03
     - -8.52 / -0.02
   * - 11
     - -13.81 / -0.11
     - -14.52 / -0.55
     - -15.44 / -0.56
     - -9.23 / -0.01
     - -9.18 / -0.00
   * - 12
     - -15.13 / -0.17
     - -12.89 / -0.70
     - -13.65 / -0.71
     - -9.87 / +0.00 (trim)
     - -9.83 / +0.00 (trim)
   * - 13
     - -16.57 / -0.25
     - -11.48 / -0.87
     - -12.12 / -0.89
     - -10.61 / +0.00
     - -10.59 / -0.00
   * - 14
     - -16.04 / -0.34
     - -10.40 / -1.05
     - -10.97 / -1.06
     - -11.33 / -0.01
     - -11.34 / -0.02
   * - 15
     - -14.43 / -0.45
     - -9.43 / -1.25
     - -9.93 / -1.26
     - -12.15 / -0.03
     - -12.21 / -0.05

Linearity
---------

The follower compresses first. At typical and -40 dBm per tone the two-tone intercept is
-10.92 dBm at OUT, -7.19 dBm at DRN and 0.04 dBm across M1's gate and source, so the drain node
and the follower set the figure, and M1 behind its loop has about 11 dB in hand. Two equal tones
at 2.43 and 2.45 GHz are read over 100 ns with their products at 2.41 and 2.47 GHz, all inside
the band. The one-tone 1 dB point uses levels 2 dB apart from -30 dBm. Both benches run the
trimmed circuit at the code that the trim holds, with 2 pF on each detector output and DETEN low.

The model's figures come from its own bench at the transistors' code of maximum gain, which is the
held code at every corner. Its drain-node and follower cubic terms are fitted at -24 dBm
(``doc/model.rst``). The transistors' 1 dB point in that bench uses 1 dB steps about the model's.

.. list-table:: Linearity at the held code, transistors (extracted) and model
   :header-rows: 1

   * - Corner
     - Code
     - IIP3 at -40 dBm per tone (dBm)
     - IIP3 at -35 dBm per tone (dBm)
     - Slopes, tone and product (dB/dB)
     - 1 dB point, 2 dB levels (dBm)
     - Model IIP3 at -40 dBm (dBm)
     - IIP3 error (dB)
     - Model 1 dB point (dBm)
     - Transistors' 1 dB point, 1 dB levels (dBm)
     - 1 dB point error (dB)
   * - tt
     - 7
     - -10.92
     - -11.24
     - 0.988, 3.116
     - -21.43
     - -11.24
     - 0.32
     - -20.53
     - -21.34
     - 0.82
   * - ss_cold
     - 4
     - -13.03
     - -13.57
     - 0.983, 3.199
     - -23.46
     - -13.76
     - 0.73
     - -23.13
     - -23.39
     - 0.25
   * - ss_hot
     - 4
     - -11.76
     - -12.35
     - 0.986, 3.222
     - -21.86
     - -11.76
     - 0.00
     - -21.07
     - -21.84
     - 0.77
   * - ff_cold
     - 12
     - -10.64
     - -10.76
     - 0.988, 3.034
     - -21.01
     - -11.13
     - 0.49
     - -20.41
     - -20.88
     - 0.47
   * - ff_hot
     - 12
     - -10.10
     - -10.19
     - 0.989, 3.028
     - -19.95
     - -10.32
     - 0.23
     - -19.60
     - -19.94
     - 0.34

Strong signals
~~~~~~~~~~~~~~

The strongest input for high gain is -24 dBm, named from DRN's peak at the ff corners. There DRN
reaches 2.34 V (ff_hot) and 2.41 V (ff_cold), and the cascode's drain-source peak is 1.83 V at
ff_cold. At that level the gain has fallen 0.43 dB at typical and the follower's current dips to
0.09 mA at ss_cold (a one-tone run with the follower's drain current metered, outside CI, on the
design of commit 91ce8e6). The
device-voltage bench runs the trimmed circuit with a -24 dBm tone and DETEN low, and prints the peak
abs(Vgs), abs(Vgd) and abs(Vds) of every MOSFET in the macro. The limit is 1.95 V, the range over
which SkyWater's device details give the 1.8 V FETs' models as valid, or the corner's supply if that
is higher.

.. list-table:: Device voltages at -24 dBm, DETEN low, extracted core
   :header-rows: 1

   * - Corner
     - Supply (V)
     - Limit (V)
     - Peak abs(Vgs) (V)
     - Peak abs(Vgd) (V)
     - Peak abs(Vds) (V)
     - Worst device
     - DRN peak (V)
     - Peak less limit (mV)
     - Largest forward bias (mV)
   * - tt
     - 1.80
     - 1.95
     - 1.7730
     - 1.7730
     - 1.7708
     - vgs of an on bank switch of bit 2, extracted x165
     - 2.214
     - -177.0
     - 64.7
   * - ss_cold
     - 1.62
     - 1.95
     - 1.5975
     - 1.5975
     - 1.5952
     - vgs of an on bank switch of bit 2, extracted x165
     - 2.094
     - -352.5
     - 66.9
   * - ss_hot
     - 1.62
     - 1.95
     - 1.6060
     - 1.6060
     - 1.6030
     - vgs of an on bank switch of bit 2, extracted x165
     - 1.998
     - -344.0
     - 66.0
   * - ff_cold
     - 1.98
     - 1.98
     - 1.9312
     - 1.9312
     - 1.9297
     - vgs of an on bank switch of bit 2, extracted x165
     - 2.405
     - -48.8
     - 63.1
   * - ff_hot
     - 1.98
     - 1.98
     - 1.9497
     - 1.9497
     - 1.9474
     - vgs of an on bank switch of bit 2, extracted x165
     - 2.342
     - -30.3
     - 61.8

No junction is forward-biased past 0.3 V for an nfet or 0.1 V for a pfet. The largest forward
bias is 62 to 67 mV at an on bank switch. The bypass leaf keeps no diffusion on DRN, so DRN's
peak above VDD reaches none of its junctions. Above -24 dBm the follower nears cut-off and DRN
rises further, and no run covers those levels, so keep stronger signals out of the macro.

Gain step
---------

For strong signals, BYP high switches a shunt across the drain tank. A DC block, an nfet switch
and a poly resistor to VSS lower DRN's impedance, so DRN, the follower and OUT swing about 17 dB
less for the same input. The input loop, M1 and its bias are not touched, so the match and the
code of maximum gain stay where the trim put them, and one trim serves both modes. With BYP low
the switch is off, its drain held at half the supply by a divider, and the leaf leaves DRN 95 fF,
which the tank capacitor allows for. No diffusion of the leaf sits on DRN, so DRN's swing above
VDD forward-biases no junction in high gain.

.. list-table:: The two modes, worst over the five corners at the held code
   :header-rows: 1
   :widths: 40 30 30

   * - Quantity
     - High gain, BYP low
     - Bypass, BYP high
   * - Gain at 2.44 GHz (dB)
     - 23.84 to 26.09
     - 7.15 to 8.93
   * - Gain step (dB)
     - none
     - 16.68 to 17.27
   * - NF (dB)
     - 4.07 (ss_hot)
     - 7.80 (ss_hot)
   * - S11, 2.40 to 2.48 GHz (dB)
     - -9.14 (ss_hot)
     - -8.51 (ss_hot)
   * - IIP3, -40 dBm per tone (dBm)
     - -13.03 (ss_cold)
     - -8.76 (ff_cold)
   * - Input 1 dB point (dBm)
     - -23.46 (ss_cold)
     - -17.74 (ff_cold)
   * - Least mu, 10 MHz to 20 GHz
     - 1.091 (ss_hot)
     - 1.091 (ss_hot)
   * - Strongest input (dBm)
     - -24
     - -15
   * - Supply current, typical, DETEN low (mA)
     - 4.679
     - 4.689

.. list-table:: Both modes at the held code, extracted core (high gain / bypass)
   :header-rows: 1

   * - Corner
     - Code
     - Gain (dB)
     - Step (dB)
     - NF (dB)
     - S11 (dB)
     - IIP3 at -40 dBm per tone (dBm)
     - 1 dB point (dBm)
     - Least mu
     - Code of maximum gain
   * - tt
     - 7
     - 24.94 / 7.67
     - 17.27
     - 3.35 / 6.41
     - -9.46 / -8.96
     - -10.92 / -7.29
     - -21.43 / -16.43
     - 1.106 / 1.106
     - 7 / 8
   * - ss_cold
     - 4
     - 26.09 / 8.93
     - 17.15
     - 2.78 / 5.08
     - -9.42 / -8.70
     - -13.03 / -7.57
     - -23.46 / -16.98
     - 1.096 / 1.096
     - 4 / 5
   * - ss_hot
     - 4
     - 24.06 / 7.15
     - 16.92
     - 4.07 / 7.80
     - -9.14 / -8.51
     - -11.76 / -6.62
     - -21.86 / -15.36
     - 1.091 / 1.091
     - 4 / 4
   * - ff_cold
     - 12
     - 25.41 / 8.36
     - 17.04
     - 2.53 / 4.74
     - -9.87 / -9.54
     - -10.64 / -8.76
     - -21.01 / -17.74
     - 1.126 / 1.126
     - 12 / 13
   * - ff_hot
     - 12
     - 23.84 / 7.16
     - 16.68
     - 3.72 / 7.08
     - -9.83 / -9.53
     - -10.10 / -8.20
     - -19.95 / -17.33
     - 1.120 / 1.120
     - 12 / 13

.. image:: gain_bypass.png

The bypass gain by code is flat near the held code. Its maximum lies at the held code or one code
above it. That fits the lower drain impedance taking some of M1's Miller capacitance off the
input, so that the loop resonates with a little more of the bank.

In bypass the figures are set by M1 behind the input loop's passive step-up of about 5. The
drain node no longer compresses first, so the two-tone intercept and the 1 dB point rise by
about 5 and 6 dB, and no switch inside the macro can lift them further. Above about -15 dBm
M1 compresses in either mode: a stronger signal needs a bypass outside the macro, around Lg. The
strongest input named for bypass is therefore -15 dBm, which puts DRN at about 2.06 V at the ff
corners.

.. list-table:: Linearity in bypass at the held code, extracted core
   :header-rows: 1

   * - Corner
     - Code
     - IIP3 at -40 dBm per tone (dBm)
     - IIP3 at -35 dBm per tone (dBm)
     - Slopes, tone and product (dB/dB)
     - 1 dB point, 2 dB levels (dBm)
   * - tt
     - 7
     - -7.29
     - -7.16
     - 0.994, 2.939
     - -16.43
   * - ss_cold
     - 4
     - -7.57
     - -7.60
     - 0.994, 3.005
     - -16.98
   * - ss_hot
     - 4
     - -6.62
     - -5.89
     - 0.996, 2.704
     - -15.36
   * - ff_cold
     - 12
     - -8.76
     - -8.71
     - 0.992, 2.970
     - -17.74
   * - ff_hot
     - 12
     - -8.20
     - -8.00
     - 0.993, 2.911
     - -17.33

With the shunt on, every noise source after DRN rises against the signal by the step, and the
buffer makes about half the output noise. The bypass bench prints each block's share at every
corner, and ``make crossings`` runs the same bench at the four crossings.

.. list-table:: Shares of the output noise in bypass (%), extracted core
   :header-rows: 1

   * - Corner
     - Source
     - Gate and source coils
     - Core
     - Bypass leaf
     - Buffer
     - Drain coil
     - Mixer load
   * - tt
     - 23.46
     - 14.86
     - 10.22
     - 5.07
     - 45.45
     - 0.28
     - 0.64
   * - ss_cold
     - 26.57
     - 16.83
     - 11.60
     - 4.52
     - 39.78
     - 0.27
     - 0.42
   * - ss_hot
     - 19.73
     - 12.49
     - 10.67
     - 5.28
     - 50.82
     - 0.34
     - 0.66
   * - ff_cold
     - 28.91
     - 18.31
     - 8.98
     - 4.73
     - 38.27
     - 0.24
     - 0.55
   * - ff_hot
     - 23.14
     - 14.65
     - 9.30
     - 5.24
     - 46.52
     - 0.28
     - 0.85

.. list-table:: Device voltages at -15 dBm in bypass, DETEN low, extracted core
   :header-rows: 1

   * - Corner
     - Limit (V)
     - Peak abs(Vgs) (V)
     - Peak abs(Vgd) (V)
     - Peak abs(Vds) (V)
     - Worst
     - DRN peak (V)
     - Peak less limit (mV)
     - Largest forward bias (mV)
   * - tt
     - 1.95
     - 1.7779
     - 1.7780
     - 1.7719
     - vgd of an on bank switch of bit 1, extracted x9
     - 1.885
     - -172.0
     - 183.0
   * - ss_cold
     - 1.95
     - 1.6032
     - 1.6032
     - 1.5965
     - vgs of an on bank switch of bit 2, extracted x165
     - 1.720
     - -346.8
     - 191.4
   * - ss_hot
     - 1.95
     - 1.6136
     - 1.6137
     - 1.6050
     - vgd of an on bank switch of bit 2, extracted x86
     - 1.710
     - -336.3
     - 187.9
   * - ff_cold
     - 1.98
     - 1.9344
     - 1.9344
     - 1.9305
     - vgs of an on bank switch of bit 2, extracted x165
     - 2.062
     - -45.6
     - 178.5
   * - ff_hot
     - 1.98
     - 1.9549
     - 1.9550
     - 1.9487
     - vgd of an on bank switch of bit 2, extracted x86
     - 2.057
     - -25.0
     - 173.9

Mode change
~~~~~~~~~~~

BYP can change at any time outside the trim sweep. Drive it from a CMOS output. The bench drives
it through 1 kohm with a 100 ps edge. With a -30 dBm tone on, OUT's amplitude settles within
0.5 dB of its final value in the times below, read one RF period at a time, and the figure is the
longer of the two directions. When BYP falls, the DC block recharges the switch's drain through
the divider's 50 kohm with a time constant near 0.3 us, and 120 ns after the edge the drain is
only a quarter to two fifths of the way back to its idle level (table below). Until it is, a high-gain input above
-30 dBm swings that drain further below VSS than its junction allows. Wait 1 us after BYP falls
before you apply a stronger signal.

.. list-table:: Mode change with a -30 dBm tone, extracted core
   :header-rows: 1

   * - Corner
     - To bypass (ns)
     - To high gain (ns)
     - Longer (ns)
     - Switch drain before BYP rises (V)
     - As BYP falls (V)
     - 120 ns later (V)
   * - tt
     - 11.8
     - 5.7
     - 11.8
     - 0.900
     - 0.000
     - 0.290
   * - ss_cold
     - 17.1
     - 5.3
     - 17.1
     - 0.810
     - 0.000
     - 0.226
   * - ss_hot
     - 15.9
     - 6.6
     - 15.9
     - 0.810
     - 0.000
     - 0.212
   * - ff_cold
     - 8.9
     - 4.9
     - 8.9
     - 0.990
     - 0.000
     - 0.397
   * - ff_hot
     - 9.3
     - 5.7
     - 9.3
     - 0.990
     - 0.000
     - 0.380

Supply current
--------------

The currents bench meters each block's feed at code 8 with no tone. The detector's current is
read twice in one transient, off before DETEN rises and on 300 ns after it, and the bypass leaf's
with BYP low and again 140 ns after BYP rises. The blocks add up to the supply current within
0.001 uA.

.. list-table:: Supply current by block, code 8, no tone
   :header-rows: 1

   * - Corner
     - Core with de-Q arms (mA)
     - Buffer (mA)
     - Bias, IREF (mA)
     - Detector on (mA)
     - Detector off (nA)
     - Bypass leaf, BYP low (uA)
     - Bypass leaf, BYP high (uA)
     - BYP pin, high (uA)
     - Power, DETEN and BYP low, currents bench (mW)
     - Power, function bench (mW)
   * - tt
     - 3.111
     - 1.453
     - 0.100
     - 0.508
     - 0.083
     - 15.6
     - 24.8
     - 6.8
     - 8.42
     - 8.42
   * - ss_cold
     - 3.079
     - 1.410
     - 0.100
     - 0.273
     - 0.025
     - 12.9
     - 20.7
     - 5.5
     - 7.46
     - 7.45
   * - ss_hot
     - 3.093
     - 1.374
     - 0.100
     - 0.408
     - 0.35
     - 10.9
     - 18.2
     - 3.7
     - 7.42
     - 7.41
   * - ff_cold
     - 3.133
     - 1.603
     - 0.100
     - 0.630
     - 0.043
     - 23.8
     - 35.6
     - 12.9
     - 9.62
     - 9.62
   * - ff_hot
     - 3.147
     - 1.548
     - 0.100
     - 0.810
     - 3.7
     - 18.9
     - 30.0
     - 8.1
     - 9.53
     - 9.53

The core's current includes its two de-Q arms. The bias is the 100 uA into IREF. The bypass
leaf draws its divider's and its logic supply's current in both modes, and in bypass the divider's
upper half through the switch as well. With DETEN high, add the detector's on current. Each trim pin held high draws a further 5.5 to 13 uA into SRC
through its bit line (operating point of one line at ss_cold and ff_cold), which the supply does
not carry.

Trim procedure
--------------

Trim each part once, at 27 C and 1.8 V, with the coils and loads of the application in place:

1. Apply a -30 dBm tone at 2.44 GHz from a 50 ohm source.
2. Drive BYP low and keep it low. In bypass the readings fall under the span floor.
3. Raise DETEN and wait 1 us for the detector to wake. The wait also covers the mode change.
4. For each code from 15 down to 0, set the code on B3 to B0, wait 30 ns, and read DETP - DETN
   averaged over 10 us.
5. Lower DETEN, whether or not the sweep is accepted.
6. Keep the largest reading, stepping from code 15 down, so only an exact tie goes to the higher
   code. The 100 uV tie is used only to refuse a sweep.
7. Refuse the part if the sweep is not 16 finite readings, if it spans less than 2 mV, if its
   maximum lies within 100 uV of code 0 or 15, or if its curve has more than one peak.
8. Hold the emitted code on B3 to B0. The same code serves both modes.

The procedure is ``vibtrim/trim.py``. The 30 ns wait covers the kick that a bit turning off gives
the gate: on the extracted core every step (3 to 4, 7 to 8, 8 to 7, 11 to 12) settles within 20 ns
at ss_cold (``make codestep CORNER=ss_cold`` on the design of commit 91ce8e6). A live sweep
spanned 9.8 mV or more at every corner in the sign-off run of commit 8d6ee8e.

ngspice's devices make no noise in a transient, so the trimmed bench adds an estimated reading
noise: the detector's output noise from .noise at the trim conditions without the tone, with the
carrier's noise through the detector's slope, drawn as a seeded time series at the tester's
timing and averaged as the tester does. It is 47.2 to 47.5 uV rms per reading. The bench runs the
unchanged search on 8192 noisy sweeps at each corner.

.. list-table:: Noisy trim, 8192 sweeps at each corner
   :header-rows: 1

   * - Corner
     - Reading noise (uV rms)
     - Code more than one LSB off
     - S11 above -8 dB
     - Refused
   * - tt
     - 47.5
     - 0 %
     - 0 %
     - 0 %
   * - ss_cold
     - 47.4
     - 0 %
     - 0 %
     - 0 %
   * - ss_hot
     - 47.4
     - 0 %
     - 0 %
     - 0 %
   * - ff_cold
     - 47.1
     - 0 %
     - 0 %
     - 0 %
   * - ff_hot
     - 47.1
     - 0 %
     - 0 %
     - 0 %

Detector output
---------------

Each of DETP and DETN is a pfet source follower on a 250 uA current source. Every bench loads each
output with 2 pF to ground and no resistance, so the tester's input on each must be 2 pF or less and
draw no DC current. Into 2 pF the reading settles to 1% within 10.6 to 17.7 ns of a -30 dBm tone's
start. The settling stays under the specification's 30 ns up to 5 pF on each output, with 1.5 ns to
spare at ss_cold, and misses it with 10 pF. The tester's 30 ns wait after a code change and the
noisy-trim figures were run with 2 pF only. A heavier load slows the reading after each code change
too, so keep the load at 2 pF or less.

DETEN powers the detector. With DETEN low it draws 4 nA or less, and its load on OUT moves the gain
by 0.006 dB or less. After DETEN rises with the tone on, the reading comes within the code-step
budget (the reading change of 0.003 dB of gain) in 100 to 175 ns over the corners, against the
tester's 1 us wait.

The table below was run before the detector's power-down switch was added, and was not run again.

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
estimate), and the coils stay outside on labelled pins. The bit lines' series resistors and
pull-downs sit in the bank's two dummy columns. The buffer and the detector are not drawn.

.. image:: vibtrim_core_layout.png

Stability and start-up
----------------------

The least mu factor from 10 MHz to 20 GHz with 50 ohm at both ports, with the mixer load kept on
OUT inside the two-port, after trim, is 1.091 to 1.126 over the corners. It lies at 10 MHz, the
sweep's lowest frequency, where mu is about 1/abs(S22) of the follower's output with the mixer
load. Above 100 MHz it is 1.115 or more, and above 1 GHz 1.295 or more, computed with
``vibtrim/rf.py`` from the two-port files of the same run.

Every bench drives VDD and VSS as ideal supplies, with VSS on the ground to which Ls and the
signal source return. Return VSS to that ground with no more inductance than the ground return
that Ls allows, and decouple VDD to VSS at the macro. A bond wire on VSS alone, with no decoupling
on the die, makes the amplifier oscillate.

No block of the macro is self-biased. The LNA and the buffer are biased from IREF through a
mirror, and the detector from a resistor and a diode-connected pfet, so each has one operating
point. With DETEN low the detector's bias and branch returns are open, and its nodes float to the
leakage of the open switch. The function bench ramps the supply from zero at code 8 with the tone on and reads the
gain and the idle power after the gate has settled, at every corner.
