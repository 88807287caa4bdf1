v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
B 5 -102.5 -122.5 -97.5 -117.5 {name=p1 dir=in}
L 4 -100 -120 -80 -120 {}
T {p1} -75 -126 0 0 0.2 0.2 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=p2 dir=in}
L 4 -100 -100 -80 -100 {}
T {p2} -75 -106 0 0 0.2 0.2 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=sel dir=in}
L 4 -100 -80 -80 -80 {}
T {sel} -75 -86 0 0 0.2 0.2 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=selb dir=in}
L 4 -100 -60 -80 -60 {}
T {selb} -75 -66 0 0 0.2 0.2 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=rst dir=in}
L 4 -100 -40 -80 -40 {}
T {rst} -75 -46 0 0 0.2 0.2 {}
B 5 97.5 -122.5 102.5 -117.5 {name=p1b dir=out}
L 4 100 -120 80 -120 {}
T {p1b} 75 -126 0 1 0.2 0.2 {}
B 5 97.5 -102.5 102.5 -97.5 {name=p2b dir=out}
L 4 100 -100 80 -100 {}
T {p2b} 75 -106 0 1 0.2 0.2 {}
B 5 97.5 -82.5 102.5 -77.5 {name=si dir=out}
L 4 100 -80 80 -80 {}
T {si} 75 -86 0 1 0.2 0.2 {}
B 5 97.5 -62.5 102.5 -57.5 {name=oi dir=out}
L 4 100 -60 80 -60 {}
T {oi} 75 -66 0 1 0.2 0.2 {}
B 5 97.5 -42.5 102.5 -37.5 {name=oib dir=out}
L 4 100 -40 80 -40 {}
T {oib} 75 -46 0 1 0.2 0.2 {}
B 5 97.5 -22.5 102.5 -17.5 {name=sq dir=out}
L 4 100 -20 80 -20 {}
T {sq} 75 -26 0 1 0.2 0.2 {}
B 5 97.5 -2.5 102.5 2.5 {name=oq dir=out}
L 4 100 0 80 0 {}
T {oq} 75 -6 0 1 0.2 0.2 {}
B 5 97.5 17.5 102.5 22.5 {name=oqb dir=out}
L 4 100 20 80 20 {}
T {oqb} 75 14 0 1 0.2 0.2 {}
B 5 97.5 37.5 102.5 42.5 {name=ri dir=out}
L 4 100 40 80 40 {}
T {ri} 75 34 0 1 0.2 0.2 {}
B 5 97.5 57.5 102.5 62.5 {name=rib dir=out}
L 4 100 60 80 60 {}
T {rib} 75 54 0 1 0.2 0.2 {}
B 5 97.5 77.5 102.5 82.5 {name=rq dir=out}
L 4 100 80 80 80 {}
T {rq} 75 74 0 1 0.2 0.2 {}
B 5 97.5 97.5 102.5 102.5 {name=rqb dir=out}
L 4 100 100 80 100 {}
T {rqb} 75 94 0 1 0.2 0.2 {}
B 5 97.5 117.5 102.5 122.5 {name=rs dir=out}
L 4 100 120 80 120 {}
T {rs} 75 114 0 1 0.2 0.2 {}
B 5 97.5 137.5 102.5 142.5 {name=vdd dir=inout}
L 4 100 140 80 140 {}
T {vdd} 75 134 0 1 0.2 0.2 {}
B 5 97.5 157.5 102.5 162.5 {name=vss dir=inout}
L 4 100 160 80 160 {}
T {vss} 75 154 0 1 0.2 0.2 {}
P 4 5 -80 -140 80 -140 80 180 -80 180 -80 -140 {}
T {@symname} 0 -165 0 0 0.25 0.25 {hcenter=true}
T {@name} 0 185 0 0 0.2 0.2 {hcenter=true}
