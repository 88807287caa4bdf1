v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=inp dir=in}
L 4 -100 -60 -80 -60 {}
T {inp} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=inn dir=in}
L 4 -100 -40 -80 -40 {}
T {inn} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=cmc dir=in}
L 4 -100 -20 -80 -20 {}
T {cmc} -75 -26 0 0 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=ibias dir=inout}
L 4 100 -60 80 -60 {}
T {ibias} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=outp dir=out}
L 4 100 -40 80 -40 {}
T {outp} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=outn dir=out}
L 4 100 -20 80 -20 {}
T {outn} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=cmref dir=out}
L 4 100 0 80 0 {}
T {cmref} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=vdd dir=inout}
L 4 100 20 80 20 {}
T {vdd} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=vss dir=inout}
L 4 100 40 80 40 {}
T {vss} 75 34 0 1 0.2 0.2 {}
P 4 5 -80 -80 80 -80 80 60 -80 60 -80 -80 {}
T {@symname} 0 -105 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 65 0 0 0.2 0.2 {hcenter=true}
