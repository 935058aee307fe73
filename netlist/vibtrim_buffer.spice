* vibtrim_buffer: source-follower buffer
.subckt vibtrim_buffer DRN OUT VBN VDD VSS

* Junction geometry of every MOSFET: ad = as = 0.29 um x finger width x (nf/2 + 1),
* pd = ps = 2 x (finger width + 0.29 um) x (nf/2 + 1), with nf/2 rounded down.

* Stop the follower's negative input conductance. Loaded by capacitance, it reaches -2.5 to
* -2.9 mS at DRN at 20 GHz without a stopper, as much as the de-Q arms give. With 125 ohm in the
* gate it is never below -17 uS from 10 MHz to 20 GHz (ss_hot, near 2 GHz), against 2.3 mS or
* more on DRN. 250 ohm held it above -1 uS, but in bypass the stopper made a third of the output
* noise; halving it took NF in bypass 1.25 dB lower at ss_hot (first cut of the shunt).
XR1 DRN gate VSS sky130_fd_pr__res_high_po w=1.41 l=1 $ one of four in parallel for the 125 ohm stopper, wide and short
XR2 DRN gate VSS sky130_fd_pr__res_high_po w=1.41 l=1 $ second of four, parallel because one 0.5 um resistor is already 390 ohm
XR3 DRN gate VSS sky130_fd_pr__res_high_po w=1.41 l=1 $ third of four
XR4 DRN gate VSS sky130_fd_pr__res_high_po w=1.41 l=1 $ fourth of four

* follower
XM1 VDD gate source VSS sky130_fd_pr__nfet_01v8 w=120 l=0.15 nf=30 ad=18.56 as=18.56 pd=137.3 ps=137.3 $ gain flattens above 120 um, wider only loads DRN

* current sink
* The load currents are from one-tone runs of the trimmed circuit on the extracted core, with
* the follower's drain current metered; at -24 dBm it dips to 0.09 mA at ss_cold.
XM2 source bias VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 nf=8 ad=3.625 as=3.625 pd=27.9 ps=27.9 $ 1.45 mA at typical and 1.41 mA at ss_cold, where the follower's peak load current at -24 dBm is 1.32 mA; a ninth finger would take the mission power over 8.5 mW

* Filter VBN at the sink gate. Without it the sink's gate-drain capacitance feeds the
* follower output back into VBN, which costs gain and puts RF on the core's bias line.
XR5 VBN bias VSS sky130_fd_pr__res_high_po w=0.35 l=10 $ 11 kohm, the gate draws no current
XC1 bias VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ 0.8 pF, 80 ohm at 2.44 GHz

* output coupling, bottom plates on the follower side
XC2 OUT source sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ half of 3 pF, under the 30 um side limit
XC3 OUT source sky130_fd_pr__cap_mim_m3_1 w=27 l=27 $ other half of 3 pF

* estimated parasitics
Cbottom source VSS 30f $ estimate, bottom plates of XC2 and XC3 from metal3 area and fringe capacitance
Cdrn DRN VSS 5f $ estimate, wire
Cgate gate VSS 2f $ estimate, wire
Csource source VSS 10f $ estimate, wide wire to the coupling capacitors
Cout OUT VSS 10f $ estimate, wire to the mixer input
Cbias bias VSS 2f $ estimate, wire
Cvbn VBN VSS 2f $ estimate, wire from the core
.ends vibtrim_buffer
