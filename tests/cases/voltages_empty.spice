* netlist with no subcircuit
