v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgen_buf.sch -- small non-inverting buffer} 0 -260 0 0 0.5 0.5 {}
C {clkgen_inv.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 0 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 lab=n1}
C {devices/lab_pin.sym} 80 20 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 80 40 0 0 {name=l4 lab=vss}
T {light load on the logic} -60 50 0 0 0.15 0.15 {}
C {clkgen_inv4.sym} 320 0 0 0 {name=x2}
C {devices/lab_pin.sym} 240 0 0 0 {name=l5 lab=n1}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=y}
C {devices/lab_pin.sym} 400 20 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 400 40 0 0 {name=l8 lab=vss}
T {under 50 fF of gates} 260 50 0 0 0.15 0.15 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=a}
C {devices/opin.sym} -300 -180 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=vss}
