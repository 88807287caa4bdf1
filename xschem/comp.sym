v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 120 -60 120 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=in1p dir=in}
L 4 -80 0 -60 0 {}
T {in1p} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=in1n dir=in}
L 4 -80 20 -60 20 {}
T {in1n} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=in2p dir=in}
L 4 -80 40 -60 40 {}
T {in2p} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=in2n dir=in}
L 4 -80 60 -60 60 {}
T {in2n} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=latch dir=in}
L 4 -80 80 -60 80 {}
T {latch} -55 74 0 0 0.15 0.15 {}
B 5 -82.5 97.5 -77.5 102.5 {name=first dir=in}
L 4 -80 100 -60 100 {}
T {first} -55 94 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=q dir=out}
L 4 60 0 80 0 {}
T {q} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=qb dir=out}
L 4 60 20 80 20 {}
T {qb} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=vdd dir=inout}
L 4 60 40 80 40 {}
T {vdd} 55 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=vss dir=inout}
L 4 60 60 80 60 {}
T {vss} 55 54 0 1 0.15 0.15 {}
T {@symname} -40 125 0 0 0.2 0.2 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
