v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit format="@name @pinlist @symname" template="name=x1"}
V {}
S {}
E {}
P 4 5 -60 -20 60 -20 60 300 -60 300 -60 -20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=clk dir=in}
L 4 -80 0 -60 0 {}
T {clk} -55 -6 0 0 0.15 0.15 {}
B 5 -82.5 17.5 -77.5 22.5 {name=sel_d dir=in}
L 4 -80 20 -60 20 {}
T {sel_d} -55 14 0 0 0.15 0.15 {}
B 5 -82.5 37.5 -77.5 42.5 {name=swap_d dir=in}
L 4 -80 40 -60 40 {}
T {swap_d} -55 34 0 0 0.15 0.15 {}
B 5 -82.5 57.5 -77.5 62.5 {name=rst_d dir=in}
L 4 -80 60 -60 60 {}
T {rst_d} -55 54 0 0 0.15 0.15 {}
B 5 -82.5 77.5 -77.5 82.5 {name=first_d dir=in}
L 4 -80 80 -60 80 {}
T {first_d} -55 74 0 0 0.15 0.15 {}
B 5 77.5 -2.5 82.5 2.5 {name=p1 dir=out}
L 4 60 0 80 0 {}
T {p1} 55 -6 0 1 0.15 0.15 {}
B 5 77.5 17.5 82.5 22.5 {name=p1b dir=out}
L 4 60 20 80 20 {}
T {p1b} 55 14 0 1 0.15 0.15 {}
B 5 77.5 37.5 82.5 42.5 {name=p1e dir=out}
L 4 60 40 80 40 {}
T {p1e} 55 34 0 1 0.15 0.15 {}
B 5 77.5 57.5 82.5 62.5 {name=p1eb dir=out}
L 4 60 60 80 60 {}
T {p1eb} 55 54 0 1 0.15 0.15 {}
B 5 77.5 77.5 82.5 82.5 {name=p2 dir=out}
L 4 60 80 80 80 {}
T {p2} 55 74 0 1 0.15 0.15 {}
B 5 77.5 97.5 82.5 102.5 {name=p2b dir=out}
L 4 60 100 80 100 {}
T {p2b} 55 94 0 1 0.15 0.15 {}
B 5 77.5 117.5 82.5 122.5 {name=latch dir=out}
L 4 60 120 80 120 {}
T {latch} 55 114 0 1 0.15 0.15 {}
B 5 77.5 137.5 82.5 142.5 {name=sel dir=out}
L 4 60 140 80 140 {}
T {sel} 55 134 0 1 0.15 0.15 {}
B 5 77.5 157.5 82.5 162.5 {name=selb dir=out}
L 4 60 160 80 160 {}
T {selb} 55 154 0 1 0.15 0.15 {}
B 5 77.5 177.5 82.5 182.5 {name=swap dir=out}
L 4 60 180 80 180 {}
T {swap} 55 174 0 1 0.15 0.15 {}
B 5 77.5 197.5 82.5 202.5 {name=swapb dir=out}
L 4 60 200 80 200 {}
T {swapb} 55 194 0 1 0.15 0.15 {}
B 5 77.5 217.5 82.5 222.5 {name=rst dir=out}
L 4 60 220 80 220 {}
T {rst} 55 214 0 1 0.15 0.15 {}
B 5 77.5 237.5 82.5 242.5 {name=first dir=out}
L 4 60 240 80 240 {}
T {first} 55 234 0 1 0.15 0.15 {}
B 5 77.5 257.5 82.5 262.5 {name=vdd dir=inout}
L 4 60 260 80 260 {}
T {vdd} 55 254 0 1 0.15 0.15 {}
B 5 77.5 277.5 82.5 282.5 {name=vss dir=inout}
L 4 60 280 80 280 {}
T {vss} 55 274 0 1 0.15 0.15 {}
T {@symname} -40 305 0 0 0.2 0.2 {}
T {@name} -40 -40 0 0 0.2 0.2 {}
