v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgen_dly_lead.sch -- p1e lead delay line} 0 -260 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=n1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {minimum inverter} -60 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l5 lab=n1}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=a}
C {devices/lab_pin.sym} 340 30 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {minimum inverter} 260 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 0 0 0 {name=M3 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 30 0 0 {name=l9 lab=n2}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=n1}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
T {minimum inverter} 580 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M4 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l13 lab=n2}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=n1}
C {devices/lab_pin.sym} 980 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
T {minimum inverter} 900 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=M5 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l17 lab=n3}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=n2}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l20 lab=vdd}
T {minimum inverter} 1220 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M6 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l21 lab=n3}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=n2}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
T {minimum inverter} 1540 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=M7 L=0.15 W=1.2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l25 lab=y}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l26 lab=n3}
C {devices/lab_pin.sym} 1940 -30 0 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l28 lab=vdd}
T {minimum inverter} 1860 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 -30 0 0 {name=l29 lab=y}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l30 lab=n3}
C {devices/lab_pin.sym} 2260 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l32 lab=vss}
T {minimum inverter} 2180 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=Mcn1 L=2.8 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l33 lab=vss}
C {devices/lab_pin.sym} -20 240 0 0 {name=l34 lab=n1}
C {devices/lab_pin.sym} 20 270 0 0 {name=l35 lab=vss}
C {devices/lab_pin.sym} 20 240 0 0 {name=l36 lab=vss}
T {gate load, 1 ns lead at ff_cold} -60 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 240 0 0 {name=Mcp1 L=2.8 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 270 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 300 240 0 0 {name=l38 lab=n1}
C {devices/lab_pin.sym} 340 210 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 340 240 0 0 {name=l40 lab=vdd}
T {gate load, 1 ns lead at ff_cold} 260 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 240 0 0 {name=Mcn2 L=2.8 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 210 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 620 240 0 0 {name=l42 lab=n2}
C {devices/lab_pin.sym} 660 270 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 660 240 0 0 {name=l44 lab=vss}
T {gate load, 1 ns lead at ff_cold} 580 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 240 0 0 {name=Mcp2 L=2.8 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 270 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 940 240 0 0 {name=l46 lab=n2}
C {devices/lab_pin.sym} 980 210 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 980 240 0 0 {name=l48 lab=vdd}
T {gate load, 1 ns lead at ff_cold} 900 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 240 0 0 {name=Mcn3 L=2.8 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 210 0 0 {name=l49 lab=vss}
C {devices/lab_pin.sym} 1260 240 0 0 {name=l50 lab=n3}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1300 240 0 0 {name=l52 lab=vss}
T {gate load, 1 ns lead at ff_cold} 1220 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 240 0 0 {name=Mcp3 L=2.8 W=2.8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l54 lab=n3}
C {devices/lab_pin.sym} 1620 210 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1620 240 0 0 {name=l56 lab=vdd}
T {gate load, 1 ns lead at ff_cold} 1540 290 0 0 0.15 0.15 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=a}
C {devices/opin.sym} -300 -180 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -300 -160 0 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -300 -140 0 0 {name=p4 lab=vss}
