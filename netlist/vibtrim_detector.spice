* vibtrim_detector: RF peak detector with matched reference
.subckt vibtrim_detector OUT DETP DETN DETEN VDD VSS

* Junction geometry of every MOSFET: ad = as = 0.29 um x finger width x (nf/2 + 1),
* pd = ps = 2 x (finger width + 0.29 um) x (nf/2 + 1), with nf/2 rounded down.

* bias
* Make the replica eight times the input device. Its noise reaches both gates alike, so it
* cancels without a tone but scales the reading when the tone is on.
XR1 bias bias_tail VSS sky130_fd_pr__res_high_po w=0.35 l=26.25 $ 27 kohm, about 33 uA through XM1
XM1 bias bias VDD VDD sky130_fd_pr__pfet_01v8 w=44 l=0.25 nf=16 ad=7.178 as=7.178 pd=54.72 ps=54.72 $ eight copies of XM2, about 5 uA in each branch
XC1 bias VDD sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF holds the bias node at RF

* power-down
* DETEN low opens the return of the bias and both branch loads, so no current flows and every
* pfet that mirrors XM1 holds only the leakage of the open switch. The bias node then floats a
* subthreshold Vgs below VDD. Pulling it to VDD instead put the input pfets' gates at VDD plus
* OUT's swing over drains at 0 V, 2.25 V across gate and drain at ff_hot and -24 dBm.
XM10 bias_tail VDD stack VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ cascode, always on, so that no switch gate sees the full supply to a node with RF on it
XM8 stack DETEN VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ switch, twice the first cut's width for the 43 uA of the bias and both branches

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
XR5 drain_signal bias_tail VSS sky130_fd_pr__res_high_po w=0.35 l=19.25 $ 20 kohm, 0.1 V quiescent and a 135 mV step at -30 dBm leave the driver 0.2 V of headroom at ss_cold
XC4 drain_signal VSS sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27 $ 22 fF, first RF pole
XR6 drain_signal level_signal VSS sky130_fd_pr__res_high_po w=0.35 l=19.25 $ 20 kohm, second RF pole
XC5 level_signal VSS sky130_fd_pr__cap_mim_m3_1 w=5.51 l=5.51 $ 64 fF, second RF pole, and damps the ringing of XM4's gate against the tester's load

* reference branch
XM3 drain_reference gate_reference VDD VDD sky130_fd_pr__pfet_01v8 w=5.5 l=0.25 nf=2 ad=1.595 as=1.595 pd=12.16 ps=12.16 $ matches XM2
XR7 drain_reference bias_tail VSS sky130_fd_pr__res_high_po w=0.35 l=19.25 $ matches XR5
XC6 drain_reference VSS sky130_fd_pr__cap_mim_m3_1 w=3.27 l=3.27 $ matches XC4
XR8 drain_reference level_reference VSS sky130_fd_pr__res_high_po w=0.35 l=19.25 $ matches XR6
XC7 level_reference VSS sky130_fd_pr__cap_mim_m3_1 w=5.51 l=5.51 $ matches XC5

* output drivers
* Tie each follower's body to its source in a well of its own. The body effect would
* otherwise take about 50 mV from the current source's headroom at ss_cold.
XM4 VSS level_signal DETP DETP sky130_fd_pr__pfet_01v8 w=45 l=0.18 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9 $ six times the gate area of XM2 for low flicker, L 0.18 for a low gate-source drop, no wider because its gate capacitance rings against the tester's load
XM5 DETP bias VDD VDD sky130_fd_pr__pfet_01v8 w=330 l=0.25 nf=120 ad=48.65 as=48.65 pd=370.9 ps=370.9 $ 7.5 times XM1 for about 250 uA, which holds the settling up to 3 pF of tester, fingers and L of XM1 for a ratio that holds over corners
XM6 VSS level_reference DETN DETN sky130_fd_pr__pfet_01v8 w=45 l=0.18 nf=9 ad=7.25 as=7.25 pd=52.9 ps=52.9 $ matches XM4
XM7 DETN bias VDD VDD sky130_fd_pr__pfet_01v8 w=330 l=0.25 nf=120 ad=48.65 as=48.65 pd=370.9 ps=370.9 $ matches XM5

* Estimated parasitics. XC2 and XC3 have their bottom plates on the gates, the other
* capacitors have theirs on VDD or VSS.
Cbottom_signal gate_signal VSS 2.67f $ estimate, bottom plate of XC2, 90 um2 and 38 um of perimeter
Cbottom_reference gate_reference VSS 2.67f $ estimate, bottom plate of XC3
Cout OUT VSS 3f $ estimate, wire
Cbias bias VSS 5f $ estimate, wire to XM5 and XM7
Cbias_tail bias_tail VSS 1f $ estimate, wire
Cstack stack VSS 1f $ estimate, wire
Cgate_common gate_common VSS 2f $ estimate, wire
Cgate_signal gate_signal VSS 2f $ estimate, wire
Cgate_reference gate_reference VSS 2f $ estimate, wire
Cdrain_signal drain_signal VSS 3f $ estimate, wire
Cdrain_reference drain_reference VSS 3f $ estimate, wire
Clevel_signal level_signal VSS 2f $ estimate, wire
Clevel_reference level_reference VSS 2f $ estimate, wire
Cwell_signal DETP VSS 20f $ estimate, n-well of XM4, about 70 um2 and 34 um of perimeter
Cwell_reference DETN VSS 20f $ estimate, n-well of XM6
Cdetp DETP VSS 5f $ estimate, wire to the test pad
Cdetn DETN VSS 5f $ estimate, wire to the test pad
.ends vibtrim_detector
