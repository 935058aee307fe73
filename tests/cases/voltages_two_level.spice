* two-level netlist for the device-voltage parser

* leaf: an inverter with a load
.subckt voltages_leaf IN OUT VDD VSS
XN OUT IN VSS VSS sky130_fd_pr__nfet_01v8 w = 1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
XP OUT IN VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ twice the nfet
XR OUT load VSS sky130_fd_pr__res_high_po_0p35 l=2
XC load VSS sky130_fd_pr__cap_mim_m3_1 w=2 l=2
Cwire load VSS 1f
.ends voltages_leaf

* top: two leaves in a chain, the inner net local
.subckt vibtrim A Y VDD VSS
.param unused=1
XFIRST A inner VDD VSS voltages_leaf
XSECOND inner Y VDD VSS voltages_leaf
.ends vibtrim
