* a netlist holding the test layouts' one cell
.subckt case A VSS
.ends case
