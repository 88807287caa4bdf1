v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgen_dff.sch -- static master-slave flip-flop} 0 -260 0 0 0.5 0.5 {}
C {clkgen_inv.sym} 0 0 0 0 {name=x1}
C {devices/lab_pin.sym} -80 0 0 0 {name=l1 lab=c}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 lab=cb}
C {devices/lab_pin.sym} 80 20 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 80 40 0 0 {name=l4 lab=vss}
T {local clock pair} -60 50 0 0 0.15 0.15 {}
C {clkgen_inv.sym} 320 0 0 0 {name=x2}
C {devices/lab_pin.sym} 240 0 0 0 {name=l5 lab=cb}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=ci}
C {devices/lab_pin.sym} 400 20 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 400 40 0 0 {name=l8 lab=vss}
T {local clock pair} 260 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=Mt1n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l9 lab=m1}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=cb}
C {devices/lab_pin.sym} 660 30 0 0 {name=l11 lab=d}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {master input, open while c is low} 580 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 0 0 0 {name=Mt1p L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 30 0 0 {name=l13 lab=m1}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=ci}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l15 lab=d}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
T {master input, open while c is low} 900 50 0 0 0.15 0.15 {}
C {clkgen_inv.sym} 1280 0 0 0 {name=x3}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l17 lab=m1}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l18 lab=m2}
C {devices/lab_pin.sym} 1360 20 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 1360 40 0 0 {name=l20 lab=vss}
T {master latch} 1220 50 0 0 0.15 0.15 {}
C {clkgen_inv.sym} 1600 0 0 0 {name=x4}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l21 lab=m2}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l22 lab=mf}
C {devices/lab_pin.sym} 1680 20 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1680 40 0 0 {name=l24 lab=vss}
T {master latch} 1540 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=Mt2n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 0 {name=l25 lab=m1}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l26 lab=ci}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l27 lab=mf}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l28 lab=vss}
T {master hold, closed while c is high} 1860 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2240 0 0 0 {name=Mt2p L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 30 0 0 {name=l29 lab=m1}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l30 lab=cb}
C {devices/lab_pin.sym} 2260 -30 0 0 {name=l31 lab=mf}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l32 lab=vdd}
T {master hold, closed while c is high} 2180 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=Mt3n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l33 lab=s1}
C {devices/lab_pin.sym} -20 240 0 0 {name=l34 lab=ci}
C {devices/lab_pin.sym} 20 270 0 0 {name=l35 lab=m2}
C {devices/lab_pin.sym} 20 240 0 0 {name=l36 lab=vss}
T {slave input, open while c is high} -60 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 240 0 0 {name=Mt3p L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 270 0 0 {name=l37 lab=s1}
C {devices/lab_pin.sym} 300 240 0 0 {name=l38 lab=cb}
C {devices/lab_pin.sym} 340 210 0 0 {name=l39 lab=m2}
C {devices/lab_pin.sym} 340 240 0 0 {name=l40 lab=vdd}
T {slave input, open while c is high} 260 290 0 0 0.15 0.15 {}
C {clkgen_inv.sym} 640 240 0 0 {name=x5}
C {devices/lab_pin.sym} 560 240 0 0 {name=l41 lab=s1}
C {devices/lab_pin.sym} 720 240 0 0 {name=l42 lab=s2}
C {devices/lab_pin.sym} 720 260 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 720 280 0 0 {name=l44 lab=vss}
T {slave latch} 580 290 0 0 0.15 0.15 {}
C {clkgen_inv.sym} 960 240 0 0 {name=x6}
C {devices/lab_pin.sym} 880 240 0 0 {name=l45 lab=s2}
C {devices/lab_pin.sym} 1040 240 0 0 {name=l46 lab=sf}
C {devices/lab_pin.sym} 1040 260 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 1040 280 0 0 {name=l48 lab=vss}
T {slave latch} 900 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 240 0 0 {name=Mt4n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 210 0 0 {name=l49 lab=s1}
C {devices/lab_pin.sym} 1260 240 0 0 {name=l50 lab=cb}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l51 lab=sf}
C {devices/lab_pin.sym} 1300 240 0 0 {name=l52 lab=vss}
T {slave hold, closed while c is low} 1220 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 240 0 0 {name=Mt4p L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l53 lab=s1}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l54 lab=ci}
C {devices/lab_pin.sym} 1620 210 0 0 {name=l55 lab=sf}
C {devices/lab_pin.sym} 1620 240 0 0 {name=l56 lab=vdd}
T {slave hold, closed while c is low} 1540 290 0 0 0.15 0.15 {}
C {clkgen_inv.sym} 1920 240 0 0 {name=x7}
C {devices/lab_pin.sym} 1840 240 0 0 {name=l57 lab=s1}
C {devices/lab_pin.sym} 2000 240 0 0 {name=l58 lab=q}
C {devices/lab_pin.sym} 2000 260 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 2000 280 0 0 {name=l60 lab=vss}
T {output, keeps load off the latch} 1860 290 0 0 0.15 0.15 {}
C {clkgen_inv.sym} 2240 240 0 0 {name=x8}
C {devices/lab_pin.sym} 2160 240 0 0 {name=l61 lab=s2}
C {devices/lab_pin.sym} 2320 240 0 0 {name=l62 lab=qb}
C {devices/lab_pin.sym} 2320 260 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 2320 280 0 0 {name=l64 lab=vss}
T {output, keeps load off the latch} 2180 290 0 0 0.15 0.15 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -300 -180 0 0 {name=p2 lab=c}
C {devices/opin.sym} -300 -160 0 0 {name=p3 lab=q}
C {devices/opin.sym} -300 -140 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -300 -120 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 -100 0 0 {name=p6 lab=vss}
