* A finger that already carries a multiplier
.subckt cell a b g vss
X0 a g b vss sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.29 ps=2.29 w=2 l=0.15 m=2
.ends cell
