v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgen_drv_small.sch -- inverting driver for light switch loads} 0 -260 0 0 0.5 0.5 {}
C {clkgen_inv.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 0 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 lab=n1}
C {devices/lab_pin.sym} 80 20 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 80 40 0 0 {name=l4 lab=vss}
T {light load on the logic} -60 50 0 0 0.15 0.15 {}
C {clkgen_inv4.sym} 320 0 0 0 {name=x2}
C {devices/lab_pin.sym} 240 0 0 0 {name=l5 lab=n1}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=n2}
C {devices/lab_pin.sym} 400 20 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 400 40 0 0 {name=l8 lab=vss}
T {taper of four} 260 50 0 0 0.15 0.15 {}
C {clkgen_inv16.sym} 640 0 0 0 {name=x3}
C {devices/lab_pin.sym} 560 0 0 0 {name=l9 lab=n2}
C {devices/lab_pin.sym} 720 0 0 0 {name=l10 lab=y}
C {devices/lab_pin.sym} 720 20 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 720 40 0 0 {name=l12 lab=vss}
T {up to 0.15 pF of gates} 580 50 0 0 0.15 0.15 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=a}
C {devices/opin.sym} -300 -180 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=vss}
