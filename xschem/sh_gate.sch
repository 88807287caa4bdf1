v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sh_gate.sch -- AND gate with true and complement drivers} 0 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=nand_out}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=mid}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {NAND stage, small} 50 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 150 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 120 0 0 {name=l5 lab=mid}
C {devices/lab_pin.sym} -20 150 0 0 {name=l6 lab=b}
C {devices/lab_pin.sym} 20 180 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 150 0 0 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 300 0 0 0 {name=M3 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 30 0 0 {name=l9 lab=nand_out}
C {devices/lab_pin.sym} 280 0 0 0 {name=l10 lab=a}
C {devices/lab_pin.sym} 320 -30 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 320 0 0 0 {name=l12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 300 150 0 0 {name=M4 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 180 0 0 {name=l13 lab=nand_out}
C {devices/lab_pin.sym} 280 150 0 0 {name=l14 lab=b}
C {devices/lab_pin.sym} 320 120 0 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 320 150 0 0 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 350 0 0 {name=M5 L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 320 0 0 {name=l17 lab=y}
C {devices/lab_pin.sym} -20 350 0 0 {name=l18 lab=nand_out}
C {devices/lab_pin.sym} 20 380 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 20 350 0 0 {name=l20 lab=vss}
T {drives two NMOS gates of 36 um} 50 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 350 0 0 {name=M6 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 380 0 0 {name=l21 lab=y}
C {devices/lab_pin.sym} 280 350 0 0 {name=l22 lab=nand_out}
C {devices/lab_pin.sym} 320 320 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 320 350 0 0 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 550 0 0 {name=M7 L=0.15 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 520 0 0 {name=l25 lab=yb}
C {devices/lab_pin.sym} -20 550 0 0 {name=l26 lab=y}
C {devices/lab_pin.sym} 20 580 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 20 550 0 0 {name=l28 lab=vss}
T {drives two PMOS gates of 136 um} 50 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 300 550 0 0 {name=M8 L=0.15 W=16 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 320 580 0 0 {name=l29 lab=yb}
C {devices/lab_pin.sym} 280 550 0 0 {name=l30 lab=y}
C {devices/lab_pin.sym} 320 520 0 0 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 320 550 0 0 {name=l32 lab=vdd}
C {devices/ipin.sym} 800 -200 0 0 {name=p1 lab=a}
C {devices/ipin.sym} 800 -180 0 0 {name=p2 lab=b}
C {devices/opin.sym} 800 -160 0 0 {name=p3 lab=y}
C {devices/opin.sym} 800 -140 0 0 {name=p4 lab=yb}
C {devices/iopin.sym} 800 -120 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 800 -100 0 0 {name=p6 lab=vss}
