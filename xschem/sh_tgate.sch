v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sh_tgate.sch -- LVT transmission gate, 150 ohm} 0 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=36 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=a}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {150 ohm at ss_cold, 0.5 to 1.3 V} 50 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 200 0 0 {name=M2 L=0.35 W=136 nf=8 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 0 {name=l5 lab=b}
C {devices/lab_pin.sym} -20 200 0 0 {name=l6 lab=enb}
C {devices/lab_pin.sym} 20 170 0 0 {name=l7 lab=a}
C {devices/lab_pin.sym} 20 200 0 0 {name=l8 lab=vdd}
T {carries the top of the range} 50 190 0 0 0.2 0.2 {}
C {devices/iopin.sym} 600 -200 0 0 {name=p1 lab=a}
C {devices/iopin.sym} 600 -180 0 0 {name=p2 lab=b}
C {devices/ipin.sym} 600 -160 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 600 -140 0 0 {name=p4 lab=enb}
C {devices/iopin.sym} 600 -120 0 0 {name=p5 lab=vdd}
C {devices/iopin.sym} 600 -100 0 0 {name=p6 lab=vss}
