v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -130 -20 130 -20 {}
L 4 -130 80 130 80 {}
L 4 -130 -20 -130 80 {}
L 4 130 -20 130 80 {}
L 7 -150 0 -130 0 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=a dir=in}
T {a} -125 -6 0 0 0.2 0.2 {}
L 7 -150 20 -130 20 {}
B 5 -152.5 17.5 -147.5 22.5 {name=b dir=in}
T {b} -125 14 0 0 0.2 0.2 {}
L 7 130 0 150 0 {}
B 5 147.5 -2.5 152.5 2.5 {name=y dir=out}
T {y} 125 -6 0 1 0.2 0.2 {}
L 7 130 20 150 20 {}
B 5 147.5 17.5 152.5 22.5 {name=yb dir=out}
T {yb} 125 14 0 1 0.2 0.2 {}
L 7 130 40 150 40 {}
B 5 147.5 37.5 152.5 42.5 {name=vdd dir=inout}
T {vdd} 125 34 0 1 0.2 0.2 {}
L 7 130 60 150 60 {}
B 5 147.5 57.5 152.5 62.5 {name=vss dir=inout}
T {vss} 125 54 0 1 0.2 0.2 {}
T {@symname} -130 -50 0 0 0.3 0.3 {}
T {@name} -130 85 0 0 0.2 0.2 {}
