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
B 5 147.5 -2.5 152.5 2.5 {name=sump dir=inout}
T {sump} 125 -6 0 1 0.2 0.2 {}
L 7 130 20 150 20 {}
B 5 147.5 17.5 152.5 22.5 {name=sumn dir=inout}
T {sumn} 125 14 0 1 0.2 0.2 {}
L 7 -150 0 -130 0 {}
B 5 -152.5 -2.5 -147.5 2.5 {name=q dir=in}
T {q} -125 -6 0 0 0.2 0.2 {}
L 7 -150 20 -130 20 {}
B 5 -152.5 17.5 -147.5 22.5 {name=qb dir=in}
T {qb} -125 14 0 0 0.2 0.2 {}
L 7 -150 40 -130 40 {}
B 5 -152.5 37.5 -147.5 42.5 {name=p1 dir=in}
T {p1} -125 34 0 0 0.2 0.2 {}
L 7 -150 60 -130 60 {}
B 5 -152.5 57.5 -147.5 62.5 {name=p2 dir=in}
T {p2} -125 54 0 0 0.2 0.2 {}
L 7 130 40 150 40 {}
B 5 147.5 37.5 152.5 42.5 {name=refp dir=inout}
T {refp} 125 34 0 1 0.2 0.2 {}
L 7 130 60 150 60 {}
B 5 147.5 57.5 152.5 62.5 {name=refn dir=inout}
T {refn} 125 54 0 1 0.2 0.2 {}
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
