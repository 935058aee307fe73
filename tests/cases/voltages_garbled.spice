* netlist with a MOSFET element that names a model, not the kit's subcircuit
.subckt vibtrim A Y VDD VSS
M1 Y A VSS VSS nmos w=1u l=0.15u
.ends vibtrim
