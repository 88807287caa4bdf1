v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgen_dff.sch -- clocked-inverter master-slave flip-flop} 0 -260 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mmp1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 0 {name=l1 lab=mp}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=d}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vdd}
T {stacked pull-up, twice the nfet} -60 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 0 0 0 {name=Mmp2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 30 0 0 {name=l5 lab=m}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=c}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l7 lab=mp}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 lab=vdd}
T {master open while c is low} 260 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=Mmn2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l9 lab=m}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=cb}
C {devices/lab_pin.sym} 660 30 0 0 {name=l11 lab=mn}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {master open while c is low} 580 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=Mmn1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l13 lab=mn}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=d}
C {devices/lab_pin.sym} 980 30 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
T {minimum, stacked pull-down} 900 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 0 0 0 {name=Msp1 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l17 lab=sp}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=m}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l20 lab=vdd}
T {stacked pull-up, twice the nfet} 1220 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 0 0 0 {name=Msp2 L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l21 lab=q}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=cb}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l23 lab=sp}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l24 lab=vdd}
T {slave open while c is high} 1540 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=Msn2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 0 {name=l25 lab=q}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l26 lab=c}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l27 lab=sn}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l28 lab=vss}
T {slave open while c is high} 1860 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=Msn1 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 -30 0 0 {name=l29 lab=sn}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l30 lab=m}
C {devices/lab_pin.sym} 2260 30 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l32 lab=vss}
T {minimum, stacked pull-down} 2180 50 0 0 0.15 0.15 {}
T {q floats on its gate load while c is low, about 60 ns per clock.} 0 300 0 0 0.2 0.2 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -300 -180 0 0 {name=p2 lab=c}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=cb}
C {devices/opin.sym} -300 -140 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -300 -120 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=vss}
