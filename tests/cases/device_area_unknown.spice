* device_area test netlist with a subcircuit that is not defined
.subckt top a b
X1 a b missing
.ends
