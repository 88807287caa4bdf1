* Three fingers of one device (one drawn the other way round), a lone device,
* two MIM units of one capacitor, a MIM unit the other way round, and wiring
.subckt cell a b g vdd vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15
X1 b g a vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.29 as=0.58 ps=4.58 w=2 l=0.15
X2 a g b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=0.15
X3 a g b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=4 l=0.15
X4 a b sky130_fd_pr__cap_mim_m3_1 l=10.8 w=10.8
X5 a b sky130_fd_pr__cap_mim_m3_1 l=10.8 w=10.8
X6 b a sky130_fd_pr__cap_mim_m3_1 l=10.8 w=10.8
Cw0 a b 1.5e-15
.ends cell
