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
L 4 -130 60 130 60 {}
L 4 -130 -20 -130 60 {}
L 4 130 -20 130 60 {}
L 7 130 0 150 0 {}
B 5 147.5 -2.5 152.5 2.5 {name=a dir=inout}
T {a} 125 -6 0 1 0.2 0.2 {}
L 7 130 20 150 20 {}
B 5 147.5 17.5 152.5 22.5 {name=b dir=inout}
T {b} 125 14 0 1 0.2 0.2 {}
L 7 -150 0 -130 0 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=en dir=in}
T {en} -125 -6 0 0 0.2 0.2 {}
L 7 130 40 150 40 {}
B 5 147.5 37.5 152.5 42.5 {name=vss dir=inout}
T {vss} 125 34 0 1 0.2 0.2 {}
T {@symname} -130 -50 0 0 0.3 0.3 {}
T {@name} -130 65 0 0 0.2 0.2 {}
