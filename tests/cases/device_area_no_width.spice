* device_area test netlist with a transistor without a width
.subckt top a b vss
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 nf=1
.ends
