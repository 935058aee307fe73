* netlist with an instance of a subcircuit that no netlist defines
.subckt vibtrim A Y VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XBUF A Y VDD VSS voltages_missing_buffer
.ends vibtrim
