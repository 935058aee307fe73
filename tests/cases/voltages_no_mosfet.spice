* top level with passives only
.subckt vibtrim A Y VDD VSS
XR A Y VSS sky130_fd_pr__res_high_po w=0.35 l=10
Cload Y VSS 10f
.ends vibtrim
