* vibtrim_core: cascode LNA core with trim bank and bias
* Junction geometry of every MOSFET: ad = as = 0.29 um x finger width x (nf/2 + 1),
* pd = ps = 2 x (finger width + 0.29 um) x (nf/2 + 1), with nf/2 rounded down.

.subckt vibtrim_core RFIN SRC DRN B3 B2 B1 B0 IREF VBN VDD VSS

* input device and cascode
* Lg of 16.5 nH puts the extracted core's gain peak at codes 4 to 12 over the corners, 7 at typical.
* 60 um carries 3 mA with Cgs and the Miller Cgd near 110 fF, which leaves the bank its range.
* The model has no gate resistance. Hand estimate of the drawn gate, 2.0 ohm in all:
* fingers contacted at both ends, 48.2 ohm/sq x 1 / 0.15 / 12 / 60 = 0.45 ohm. Each of the 120
* finger ends adds a 0.075 um neck (24 ohm), 0.115 um of strap to the first contact row (19 ohm),
* two rows of 1.4 poly contacts at 152 ohm with the inner row reaching mcon through li (61 ohm)
* and mcon (7 ohm), 110 ohm or 0.92 ohm for all ends. Metal1 straps add 0.06 ohm, 72 cuts each of
* via1, via2 and via3 0.16 ohm, and the metal4 lines from the DC block's gate line 0.38 ohm.
* 1 ohm would take 0.5 um fingers and twice the strap capacitance, which costs S11 and code range.
XM1 D1 GATE SRC VSS sky130_fd_pr__nfet_01v8 w=60 l=0.15 nf=60 ad=9.01 as=9.01 pd=96.22 ps=96.22
* The cascode's gm x ro sets how much of DRN reaches D1 and M1's Miller capacitance, so the
* drain tank's detuning over the MIM corners moves the trim code. At twice M1's width and
* L 0.3 the code spread from high to low MIM at ss_hot falls from 9 to 8 codes.
XM2 DRN IREF D1 VSS sky130_fd_pr__nfet_01v8 w=120 l=0.3 nf=50 ad=17.75 as=17.75 pd=137.1 ps=137.1

* DC block
* 2.5 pF is about 25 times Ctot at midscale
XCB1 GATE RFIN sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XCB2 GATE RFIN sky130_fd_pr__cap_mim_m3_1 w=25 l=25

* gate feed
* 26.8 kohm keeps its NF cost near 0.2 dB
XRB VBN GATE VSS sky130_fd_pr__res_high_po w=0.35 l=26

* bias mirror
* 1:30 replica of M1 and one finger of M2; IREF x 5.9 kohm puts M1's Vds about 0.45 V above Vdsat
XRT IREF VBN VSS sky130_fd_pr__res_high_po w=0.35 l=5
XM2R VBN IREF REPD VSS sky130_fd_pr__nfet_01v8 w=2.4 l=0.3 nf=1 ad=0.7 as=0.7 pd=5.38 ps=5.38
* two of M1's fingers; 3 mA buys 0.13 dB of NF at ss_hot over 2.5 mA
XM1R REPD VBN VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=2 ad=0.58 as=0.58 pd=5.16 ps=5.16
* M2's gate is the IREF node, held at AC ground
XCC IREF VSS sky130_fd_pr__cap_mim_m3_1 w=25 l=25
* filters mirror noise ahead of R_B
XCG VBN VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20

* drain tank capacitor and de-Q
* 0.39 pF with device caps resonates 6 nH near 2.49 GHz at typical. It was 15.5 um until the
* bypass shunt's off state put 95 fF on DRN, and is smaller by as much.
XCD DRN VSS sky130_fd_pr__cap_mim_m3_1 w=13.9 l=13.9
* Two 740 ohm arms in parallel hold the tank Q near 2.6, so a 5% MIM shift costs under 0.5 dB.
* A 6 nH coil doubles the tank's impedance at that Q, and the 6 dB more gain at DRN cuts the
* buffer's share of the output noise from 10% to 3%.
XRQ1 DRN VDD VSS sky130_fd_pr__res_high_po w=2.85 l=5.25
XRQ2 DRN VDD VSS sky130_fd_pr__res_high_po w=2.85 l=5.25

* trim bank, binary weighted
XU0 GATE SRC BIT0 VSS vibtrim_bank_half
XU1 GATE SRC BIT1 VSS vibtrim_bank_unit
XU2a GATE SRC BIT2 VSS vibtrim_bank_unit
XU2b GATE SRC BIT2 VSS vibtrim_bank_unit
XU3a GATE SRC BIT3 VSS vibtrim_bank_unit
XU3b GATE SRC BIT3 VSS vibtrim_bank_unit
XU3c GATE SRC BIT3 VSS vibtrim_bank_unit
XU3d GATE SRC BIT3 VSS vibtrim_bank_unit

* bit lines
* An on switch with its gate at a 1.98 V pin peaked 3 to 4 mV over 1.98 V from gate to drain,
* because SW swings below ground with the plate current through Ron (voltages bench, ff_cold and
* ff_hot, extracted core). Each pin therefore feeds its units through about 3 kohm, and a
* diode-connected pulldown of L 8 um draws 8 to 13 uA through it, which holds the gates 25 to 38 mV
* under the pin (operating point of one line alone at ff_hot and ff_cold). The pulldowns return to
* SRC, which sits at ground for DC, because the bank has no VSS metal.
XRL3 B3 BIT3 VSS sky130_fd_pr__res_high_po w=0.35 l=2.4
XRL2 B2 BIT2 VSS sky130_fd_pr__res_high_po w=0.35 l=2.4
XRL1 B1 BIT1 VSS sky130_fd_pr__res_high_po w=0.35 l=2.4
XRL0 B0 BIT0 VSS sky130_fd_pr__res_high_po w=0.35 l=2.4
XPD3 BIT3 BIT3 SRC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD2 BIT2 BIT2 SRC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD1 BIT1 BIT1 SRC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPD0 BIT0 BIT0 SRC VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends vibtrim_core

* bank unit
* A 2.4 um plate switched to SRC gives an 8.96 fF step, two LSBs of 4.48 fF. Plates of 2 um
* spread the code of maximum gain too far over the MIM corners for the bank's 16 codes.
.subckt vibtrim_bank_unit GATE SRC BIT VSS
XCT GATE SW sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
* 5.5 um keeps Ron at 2.7% of the plate's reactance, where 5 um reads 3.0%
XSW SW BIT SRC VSS sky130_fd_pr__nfet_01v8 w=5.5 l=0.15 nf=1 ad=1.595 as=1.595 pd=11.58 ps=11.58
* DC return of 25 kohm. It drains the node in a fraction of a nanosecond, and it makes an off
* unit lossier than an on unit by 14.2 uS at 2.44 GHz. The loss across the gate then falls as the
* code rises, which moves the gain peak towards resonance, where S11 is better. With 81 kohm the
* extracted core reached only -6.9 dB at its gain peak. A lower return buys more S11 and costs NF:
* 25 kohm keeps NF at typical under 3.5 dB, where 21 kohm gave 3.46 to 3.51 dB.
XRS SW SRC VSS sky130_fd_pr__res_high_po w=0.35 l=24
.ends vibtrim_bank_unit

* bank half unit
* A fixed plate across the switch halves the step, because the kit draws no plate small enough for one LSB.
.subckt vibtrim_bank_half GATE SRC BIT VSS
XCT GATE SW sky130_fd_pr__cap_mim_m3_1 w=2.4 l=2.4
* 2.46 um sets the capacitance step to half a full unit's
XCP SW SRC sky130_fd_pr__cap_mim_m3_1 w=2.46 l=2.46
* Twice a full unit's switch halves the on unit's loss, and 12.6 kohm (l 11.56 um) sets the
* loss step to half a full unit's. An unweighted loss step shows as a false maximum at odd codes.
XSW SW BIT SRC VSS sky130_fd_pr__nfet_01v8 w=11.02 l=0.15 nf=1 ad=3.1958 as=3.1958 pd=22.62 ps=22.62
XRS SW SRC VSS sky130_fd_pr__res_high_po w=0.35 l=11.56
.ends vibtrim_bank_half
