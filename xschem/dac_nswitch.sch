v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac_nswitch.sch -- NMOS switch for REFN and VCMI} 0 -400 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=M1 L=0.15 W=16 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=b}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=a}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {under 150 ohm at 0.55 V} 50 -10 0 0 0.2 0.2 {}
C {devices/iopin.sym} 600 -200 0 0 {name=p1 lab=a}
C {devices/iopin.sym} 600 -180 0 0 {name=p2 lab=b}
C {devices/ipin.sym} 600 -160 0 0 {name=p3 lab=en}
C {devices/iopin.sym} 600 -140 0 0 {name=p4 lab=vss}
