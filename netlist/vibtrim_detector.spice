* vibtrim_detector: RF peak detector with matched reference
.subckt vibtrim_detector OUT DETP DETN VDD VSS

* Junction geometry of every MOSFET: ad = as = 0.29 um x finger width x (nf/2 + 1),
* pd = ps = 2 x (finger width + 0.29 um) x (nf/2 + 1), with nf/2 rounded down.

* bias
* Make the replica eight times the input device. Its noise reaches both gates alike, so it
* cancels without a tone but scales the reading when the tone is on.
XR1 bias VSS VSS sky130_fd_pr__res_high_po w=0.35 l=26.25 $ 27 kohm, about 33 uA through XM1
XM1 bias bias VDD VDD sky130_fd_pr__pfet_01v8 w=44 l=0.25 nf=16 ad=7.178 as=7.178 pd=54.72 ps=54.72 $ eight copies of XM2, about 5 uA in each branch
XC1 bias VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF holds the bias node at RF

* gate feed
* Leave gate_common without a decoupling capacitor. Only XR3 and XR4 then add noise between
* the two gates, while the RF path from the signal gate still sees about 34 kohm, and less
* than 1 % of the signal gate's RF reaches the reference gate.
XR2 bias gate_common VSS sky130_fd_pr__res_high_po w=0.35 l=19.25 $ 20 kohm, its noise is common to both gates
XR3 gate_common gate_signal VSS sky130_fd_pr__res_high_po w=0.35 l=21.25 $ 22 kohm, sets the resistive load on OUT with XR2 and XR4
XR4 gate_common gate_reference VSS sky130_fd_pr__res_high_po w=0.35 l=21.25 $ matches XR3
XC2 OUT gate_signal sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48 $ 185 fF passes 0.94 of OUT and loads it with about 15 fF, bottom plate on the gate
XC3 VSS gate_reference sky130_fd_pr__cap_mim_m3_1 w=9.48 l=9.48 $ dummy of XC2, bottom plate on the gate

* signal branch
XM2 drain_signal gate_signal VDD VDD sky130_fd_pr__pfet_01v8 w=5.5 l=0.25 nf=2 ad=1.595 as=1.595 pd=12.16 ps=12.16 $ pfet for a third of the nfet flicker, largest gate the OUT load allows, L 0.25 to match XM1 despite DIBL
XR5 drain_signal VSS VSS sky130_fd_pr__res_high_po w=0.35 l=59.25 $ 60 kohm, 0.3 V quiescent and a 100 mV step at -30 dBm
XC4 drain_signal VSS sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27 $ 22 fF, first RF pole
XR6 drain_signal filter_signal VSS sky130_fd_pr__res_high_po w=0.35 l=39.25 $ 40 kohm, second RF pole
XC5 filter_signal VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 8 fF, minimum size
XR7 filter_signal DETP VSS sky130_fd_pr__res_high_po w=0.35 l=39.25 $ 40 kohm, third RF pole
XC6 DETP VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ 8 fF, minimum size

* reference branch
XM3 drain_reference gate_reference VDD VDD sky130_fd_pr__pfet_01v8 w=5.5 l=0.25 nf=2 ad=1.595 as=1.595 pd=12.16 ps=12.16 $ matches XM2
XR8 drain_reference VSS VSS sky130_fd_pr__res_high_po w=0.35 l=59.25 $ matches XR5
XC7 drain_reference VSS sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27 $ matches XC4
XR9 drain_reference filter_reference VSS sky130_fd_pr__res_high_po w=0.35 l=39.25 $ matches XR6
XC8 filter_reference VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ matches XC5
XR10 filter_reference DETN VSS sky130_fd_pr__res_high_po w=0.35 l=39.25 $ matches XR7
XC9 DETN VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2 $ matches XC6

* Estimated parasitics. XC2 and XC3 have their bottom plates on the gates, the other
* capacitors have theirs on VDD or VSS.
Cbottom_signal gate_signal VSS 2.67f $ estimate, bottom plate of XC2, 90 um2 and 38 um of perimeter
Cbottom_reference gate_reference VSS 2.67f $ estimate, bottom plate of XC3
Cout OUT VSS 3f $ estimate, wire
Cbias bias VSS 3f $ estimate, wire
Cgate_common gate_common VSS 2f $ estimate, wire
Cgate_signal gate_signal VSS 2f $ estimate, wire
Cgate_reference gate_reference VSS 2f $ estimate, wire
Cdrain_signal drain_signal VSS 3f $ estimate, wire
Cdrain_reference drain_reference VSS 3f $ estimate, wire
Cfilter_signal filter_signal VSS 2f $ estimate, wire
Cfilter_reference filter_reference VSS 2f $ estimate, wire
Cdetp DETP VSS 5f $ estimate, wire to the test pad
Cdetn DETN VSS 5f $ estimate, wire to the test pad
.ends vibtrim_detector
