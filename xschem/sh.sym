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
L 4 -130 160 130 160 {}
L 4 -130 -20 -130 160 {}
L 4 130 -20 130 160 {}
L 7 130 0 150 0 {}
B 5 147.5 -2.5 152.5 2.5 {name=inp dir=inout}
T {inp} 125 -6 0 1 0.2 0.2 {}
L 7 130 20 150 20 {}
B 5 147.5 17.5 152.5 22.5 {name=inn dir=inout}
T {inn} 125 14 0 1 0.2 0.2 {}
L 7 130 40 150 40 {}
B 5 147.5 37.5 152.5 42.5 {name=sump dir=inout}
T {sump} 125 34 0 1 0.2 0.2 {}
L 7 130 60 150 60 {}
B 5 147.5 57.5 152.5 62.5 {name=sumn dir=inout}
T {sumn} 125 54 0 1 0.2 0.2 {}
L 7 -150 0 -130 0 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=p1 dir=in}
T {p1} -125 -6 0 0 0.2 0.2 {}
L 7 -150 20 -130 20 {}
B 5 -152.5 17.5 -147.5 22.5 {name=p1b dir=in}
T {p1b} -125 14 0 0 0.2 0.2 {}
L 7 -150 40 -130 40 {}
B 5 -152.5 37.5 -147.5 42.5 {name=p1e dir=in}
T {p1e} -125 34 0 0 0.2 0.2 {}
L 7 -150 60 -130 60 {}
B 5 -152.5 57.5 -147.5 62.5 {name=p1eb dir=in}
T {p1eb} -125 54 0 0 0.2 0.2 {}
L 7 -150 80 -130 80 {}
B 5 -152.5 77.5 -147.5 82.5 {name=p2 dir=in}
T {p2} -125 74 0 0 0.2 0.2 {}
L 7 -150 100 -130 100 {}
B 5 -152.5 97.5 -147.5 102.5 {name=p2b dir=in}
T {p2b} -125 94 0 0 0.2 0.2 {}
L 7 -150 120 -130 120 {}
B 5 -152.5 117.5 -147.5 122.5 {name=swap dir=in}
T {swap} -125 114 0 0 0.2 0.2 {}
L 7 -150 140 -130 140 {}
B 5 -152.5 137.5 -147.5 142.5 {name=swapb dir=in}
T {swapb} -125 134 0 0 0.2 0.2 {}
L 7 130 80 150 80 {}
B 5 147.5 77.5 152.5 82.5 {name=vcm dir=inout}
T {vcm} 125 74 0 1 0.2 0.2 {}
L 7 130 100 150 100 {}
B 5 147.5 97.5 152.5 102.5 {name=vcmi dir=inout}
T {vcmi} 125 94 0 1 0.2 0.2 {}
L 7 130 120 150 120 {}
B 5 147.5 117.5 152.5 122.5 {name=vdd dir=inout}
T {vdd} 125 114 0 1 0.2 0.2 {}
L 7 130 140 150 140 {}
B 5 147.5 137.5 152.5 142.5 {name=vss dir=inout}
T {vss} 125 134 0 1 0.2 0.2 {}
T {@symname} -130 -50 0 0 0.3 0.3 {}
T {@name} -130 165 0 0 0.2 0.2 {}
