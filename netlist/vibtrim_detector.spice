* vibtrim_detector: RF peak detector with matched reference
.subckt vibtrim_detector OUT DETP DETN VDD VSS

* Junction geometry of every MOSFET: ad = as = 0.29 um x finger width x (nf/2 + 1),
* pd = ps = 2 x (finger width + 0.29 um) x (nf/2 + 1), with nf/2 rounded down.

* bias
XR1 VDD bias VSS sky130_fd_pr__res_high_po w=0.35 l=139.7 $ 140 kohm sets 8.4 uA at 1.8 V
XM1 bias bias VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ replica of the input devices, 1:1
XC1 bias VSS sky130_fd_pr__cap_mim_m3_1 w=9.85 l=9.85 $ 200 fF keeps the RF fed back through XR2 off the replica

* Feed both gates through equal resistors and give the reference gate a dummy coupling
* capacitor to VSS, so the two gate nodes match in DC level and in capacitance.
XR2 bias gate_signal VSS sky130_fd_pr__res_high_po w=0.35 l=19.14 $ 20 kohm, recovers the gate within about 1 ns
XR3 bias gate_reference VSS sky130_fd_pr__res_high_po w=0.35 l=19.14 $ matches XR2
XC2 gate_signal OUT sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32 $ 40 fF passes 0.78 of OUT and loads it with about 15 fF
XC3 gate_reference VSS sky130_fd_pr__cap_mim_m3_1 w=4.32 l=4.32 $ dummy of XC2

* signal branch
XM2 diode_signal gate_signal VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ weak inversion near 10 uA, gm/Id about 20, for the steepest rectifying curve
XM3 diode_signal diode_signal VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ mirror input, gm near 0.15 mS
XC4 diode_signal VDD sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72 $ 30 fF first RF pole
XR4 diode_signal mirror_signal VSS sky130_fd_pr__res_high_po w=0.35 l=19.14 $ 20 kohm with XC5, second RF pole near 1 ns
XC5 mirror_signal VDD sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ 50 fF
XM4 hold_signal mirror_signal VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ 1:1 copy of XM3
XR5 hold_signal VSS VSS sky130_fd_pr__res_high_po w=0.35 l=49.29 $ 50 kohm, 0.58 V quiescent for an 80 mV step
XC6 hold_signal VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ 10 fF hold, near the minimum size
XR6 hold_signal DETP VSS sky130_fd_pr__res_high_po w=0.35 l=49.29 $ 50 kohm output filter
XC7 DETP VSS sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59 $ 15 fF, 0.75 ns with XR6

* reference branch
XM5 diode_reference gate_reference VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=0.15 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ matches XM2
XM6 diode_reference diode_reference VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ matches XM3
XC8 diode_reference VDD sky130_fd_pr__cap_mim_m3_1 w=3.72 l=3.72 $ matches XC4
XR7 diode_reference mirror_reference VSS sky130_fd_pr__res_high_po w=0.35 l=19.14 $ matches XR4
XC9 mirror_reference VDD sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 $ matches XC5
XM7 hold_reference mirror_reference VDD VDD sky130_fd_pr__pfet_01v8 w=10 l=0.25 nf=2 ad=2.9 as=2.9 pd=21.16 ps=21.16 $ matches XM4
XR8 hold_reference VSS VSS sky130_fd_pr__res_high_po w=0.35 l=49.29 $ matches XR5
XC10 hold_reference VSS sky130_fd_pr__cap_mim_m3_1 w=2.09 l=2.09 $ matches XC6
XR9 hold_reference DETN VSS sky130_fd_pr__res_high_po w=0.35 l=49.29 $ matches XR6
XC11 DETN VSS sky130_fd_pr__cap_mim_m3_1 w=2.59 l=2.59 $ matches XC7

* Estimated parasitics. Only XC2 has its bottom plate on a signal node (OUT), the other
* capacitors have theirs on VDD or VSS.
Cbottom OUT VSS 2.2f $ estimate, bottom plate of XC2 at 0.1 fF/um2 plus fringe
Cout OUT VSS 3f $ estimate, wire
Cbias bias VSS 3f $ estimate, wire
Cgate_signal gate_signal VSS 2f $ estimate, wire
Cgate_reference gate_reference VSS 2f $ estimate, wire
Cdiode_signal diode_signal VSS 3f $ estimate, wire
Cdiode_reference diode_reference VSS 3f $ estimate, wire
Cmirror_signal mirror_signal VSS 2f $ estimate, wire
Cmirror_reference mirror_reference VSS 2f $ estimate, wire
Chold_signal hold_signal VSS 3f $ estimate, wire
Chold_reference hold_reference VSS 3f $ estimate, wire
Cdetp DETP VSS 5f $ estimate, wire to the test pad
Cdetn DETN VSS 5f $ estimate, wire to the test pad
.ends vibtrim_detector
