* device_area test netlist
.subckt top a b vdd vss
XC1 a b sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=2 m=2 mult=2
XM1 a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad='int((nf+1)/2) * W/nf * 0.29'
+ as='int((nf+2)/2) * W/nf * 0.29'
Cw1 a 0 1f
X1 a b vdd leaf
x2 b a vdd leaf
.ends

.subckt leaf p n vdd
XM1 p n vdd vdd sky130_fd_pr__pfet_01v8_lvt L=0.5 W=4 nf=2 m=1
.ends
