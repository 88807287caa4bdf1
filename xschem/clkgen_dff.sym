v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 60 -60 60 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=d dir=in}
L 4 -80 0 -60 0 {}
T {d} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=c dir=in}
L 4 -80 20 -60 20 {}
T {c} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=cb dir=in}
L 4 -80 40 -60 40 {}
T {cb} -55 34 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=q dir=out}
L 4 60 0 80 0 {}
T {q} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=vdd dir=inout}
L 4 60 20 80 20 {}
T {vdd} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=vss dir=inout}
L 4 60 40 80 40 {}
T {vss} 55 34 0 1 0.15 0.15 {}
T {@symname} -40 65 0 0 0.2 0.2 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
