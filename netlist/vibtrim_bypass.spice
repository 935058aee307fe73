* vibtrim_bypass: switched shunt across the drain tank, BYP high = bypass
.subckt vibtrim_bypass DRN BYP VDD VSS

* Junction geometry of every MOSFET: ad = as = 0.29 um x finger width x (nf/2 + 1),
* pd = ps = 2 x (finger width + 0.29 um) x (nf/2 + 1), with nf/2 rounded down.

* DRN idles 35 mV under VDD and swings about 0.45 V above it at the strongest high-gain input,
* so no diffusion sits on DRN: a DC block carries the shunt down to an nfet switch, and a divider
* holds the switch's drain at half the supply while it is off, away from both rails. The shunt's
* resistor sits under the switch, so that off, the switch's drain capacitance reaches DRN without
* a resistor in series: that leaves DRN 95 fF and 0.06 mS at typical, against 0.13 mS with the
* resistor above the switch.

* DC block, 5.9 pF: 11 ohm at 2.44 GHz beside the shunt's 35 ohm
XC1 DRN sw sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ one of four, under the 30 um side limit
XC2 DRN sw sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ second of four
XC3 DRN sw sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ third of four
XC4 DRN sw sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ fourth of four

* switch
XM1 sw gate src VSS sky130_fd_pr__nfet_01v8 w=200 l=0.15 nf=40 ad=30.45 as=30.45 pd=222.2 ps=222.2 $ 4 ohm at typical, 5.4 ohm at ss_hot

* shunt resistor, poly like the tank's de-Q arms, so that the step follows their corner
XR1 src VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.0 $ six in parallel, 31 ohm, and 35 ohm with the switch at typical
XR2 src VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.0 $ second of six
XR3 src VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.0 $ third of six
XR4 src VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.0 $ fourth of six
XR5 src VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.0 $ fifth of six
XR6 src VSS VSS sky130_fd_pr__res_high_po w=5.73 l=2.0 $ sixth of six

* off-state bias of the switch's drain, half the supply through 50 kohm
XRB1 VDD sw VSS sky130_fd_pr__res_high_po w=0.35 l=97 $ 100 kohm, 9 uA at 1.8 V with the lower half
XRB2 sw VSS VSS sky130_fd_pr__res_high_po w=0.35 l=97 $ 100 kohm, lower half

* logic supply and input, held under the rails
* At the 1.98 V corners an inverter at the rails holds 1.98 V across its on device, and any ripple
* that reaches its nodes would take that past the supply. The logic therefore runs from VDD through
* 10 kohm into a weak diode-connected pulldown, and the pin reaches the input through 3 kohm and
* another, as the trim pins reach the bank. In bypass the switch's gate follows its channel on
* top of the logic's high level, so that level needs the larger drop.
XRV VDD vlogic VSS sky130_fd_pr__res_high_po w=0.35 l=9.5 $ 10 kohm
XPV vlogic vlogic VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 to 13 uA at ff
XRI BYP input VSS sky130_fd_pr__res_high_po w=0.35 l=2.4 $ about 3 kohm
XPI input input VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ 8 to 13 uA from the pin when high

* gate driver, two inverters so that BYP high turns the switch on
XM2 nbyp input VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum input load
XM3 nbyp input vlogic VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet for a mid-supply threshold
XM4 drive nbyp VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drives only the gate resistor
XM5 drive nbyp vlogic VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives only the gate resistor

* The shunt current swings the switch's source about 0.1 V at -15 dBm in bypass (ff_cold). Held
* hard at the supply, the gate then saw 2.08 V from the source, so the gate is fed through a
* resistor and follows the channel through its own capacitance.
XRG drive gate VSS sky130_fd_pr__res_high_po w=0.35 l=9.5 $ 10 kohm, 20 times the gate's reactance at 2.44 GHz; about 4 ns with the gate
XCR drive VSS sky130_fd_pr__cap_mim_m3_1 w=7 l=7 $ 100 fF, 650 ohm at 2.44 GHz, keeps the gate's ripple off the driver
.ends vibtrim_bypass
