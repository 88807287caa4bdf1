v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=outp dir=in}
L 4 -100 -80 -80 -80 {}
T {outp} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=outn dir=in}
L 4 -100 -60 -80 -60 {}
T {outn} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=cmref dir=in}
L 4 -100 -40 -80 -40 {}
T {cmref} -75 -46 0 0 0.2 0.2 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=vcm dir=in}
L 4 -100 -20 -80 -20 {}
T {vcm} -75 -26 0 0 0.2 0.2 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=p1 dir=in}
L 4 -100 0 -80 0 {}
T {p1} -75 -6 0 0 0.2 0.2 {}
B 5 -102.5 17.5 -97.5 22.5 {name=p1b dir=in}
L 4 -100 20 -80 20 {}
T {p1b} -75 14 0 0 0.2 0.2 {}
B 5 -102.5 37.5 -97.5 42.5 {name=p2 dir=in}
L 4 -100 40 -80 40 {}
T {p2} -75 34 0 0 0.2 0.2 {}
B 5 -102.5 57.5 -97.5 62.5 {name=p2b dir=in}
L 4 -100 60 -80 60 {}
T {p2b} -75 54 0 0 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=cmc dir=out}
L 4 100 -80 80 -80 {}
T {cmc} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=vdd dir=inout}
L 4 100 -60 80 -60 {}
T {vdd} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=vss dir=inout}
L 4 100 -40 80 -40 {}
T {vss} 75 -46 0 1 0.2 0.2 {}
P 4 5 -80 -100 80 -100 80 80 -80 80 -80 -100 {}
T {@symname} 0 -125 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 85 0 0 0.2 0.2 {hcenter=true}
