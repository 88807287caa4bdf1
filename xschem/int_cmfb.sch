v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {int_cmfb.sch -- switched-capacitor common-mode feedback} 0 -160 0 0 0.5 0.5 {}
T {Sense capacitors} -100 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 40 0 0 {name=C1 model=cap_mim_m3_1 W=7.6 L=7.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 10 0 0 {name=l1 lab=outp}
C {devices/lab_pin.sym} 0 70 0 0 {name=l2 lab=cmc}
T {sense, half of refresh} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 40 0 0 {name=C2 model=cap_mim_m3_1 W=7.6 L=7.6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 10 0 0 {name=l3 lab=outn}
C {devices/lab_pin.sym} 340 70 0 0 {name=l4 lab=cmc}
T {Refresh capacitors} -100 140 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 240 0 0 {name=C3 model=cap_mim_m3_1 W=10.8 L=10.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 210 0 0 {name=l5 lab=ap}
C {devices/lab_pin.sym} 0 270 0 0 {name=l6 lab=bp}
T {refresh, twice the sense} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 240 0 0 {name=C4 model=cap_mim_m3_1 W=10.8 L=10.8 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 210 0 0 {name=l7 lab=an}
C {devices/lab_pin.sym} 340 270 0 0 {name=l8 lab=bn}
T {Refresh switches, references in phase 1} -100 340 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 440 0 0 {name=M1N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l9 lab=ap}
C {devices/lab_pin.sym} -20 440 0 0 {name=l10 lab=p1}
C {devices/lab_pin.sym} 20 470 0 1 {name=l11 lab=vcm}
C {devices/lab_pin.sym} 20 440 0 1 {name=l12 lab=vss}
T {small LVT gates, 0.1 pF} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 440 0 0 {name=M1P L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 470 0 1 {name=l13 lab=ap}
C {devices/lab_pin.sym} 320 440 0 0 {name=l14 lab=p1b}
C {devices/lab_pin.sym} 360 410 0 1 {name=l15 lab=vcm}
C {devices/lab_pin.sym} 360 440 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 440 0 0 {name=M2N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 410 0 1 {name=l17 lab=an}
C {devices/lab_pin.sym} 660 440 0 0 {name=l18 lab=p1}
C {devices/lab_pin.sym} 700 470 0 1 {name=l19 lab=vcm}
C {devices/lab_pin.sym} 700 440 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 440 0 0 {name=M2P L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 470 0 1 {name=l21 lab=an}
C {devices/lab_pin.sym} 1000 440 0 0 {name=l22 lab=p1b}
C {devices/lab_pin.sym} 1040 410 0 1 {name=l23 lab=vcm}
C {devices/lab_pin.sym} 1040 440 0 1 {name=l24 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 440 0 0 {name=M3N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 410 0 1 {name=l25 lab=bp}
C {devices/lab_pin.sym} 1340 440 0 0 {name=l26 lab=p1}
C {devices/lab_pin.sym} 1380 470 0 1 {name=l27 lab=cmref}
C {devices/lab_pin.sym} 1380 440 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 440 0 0 {name=M3P L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 470 0 1 {name=l29 lab=bp}
C {devices/lab_pin.sym} 1680 440 0 0 {name=l30 lab=p1b}
C {devices/lab_pin.sym} 1720 410 0 1 {name=l31 lab=cmref}
C {devices/lab_pin.sym} 1720 440 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 640 0 0 {name=M4N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l33 lab=bn}
C {devices/lab_pin.sym} -20 640 0 0 {name=l34 lab=p1}
C {devices/lab_pin.sym} 20 670 0 1 {name=l35 lab=cmref}
C {devices/lab_pin.sym} 20 640 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 640 0 0 {name=M4P L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 670 0 1 {name=l37 lab=bn}
C {devices/lab_pin.sym} 320 640 0 0 {name=l38 lab=p1b}
C {devices/lab_pin.sym} 360 610 0 1 {name=l39 lab=cmref}
C {devices/lab_pin.sym} 360 640 0 1 {name=l40 lab=vdd}
T {Transfer switches, phase 2} -100 740 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 840 0 0 {name=M5N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=l41 lab=ap}
C {devices/lab_pin.sym} -20 840 0 0 {name=l42 lab=p2}
C {devices/lab_pin.sym} 20 870 0 1 {name=l43 lab=outp}
C {devices/lab_pin.sym} 20 840 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 840 0 0 {name=M5P L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 870 0 1 {name=l45 lab=ap}
C {devices/lab_pin.sym} 320 840 0 0 {name=l46 lab=p2b}
C {devices/lab_pin.sym} 360 810 0 1 {name=l47 lab=outp}
C {devices/lab_pin.sym} 360 840 0 1 {name=l48 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 840 0 0 {name=M6N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 810 0 1 {name=l49 lab=an}
C {devices/lab_pin.sym} 660 840 0 0 {name=l50 lab=p2}
C {devices/lab_pin.sym} 700 870 0 1 {name=l51 lab=outn}
C {devices/lab_pin.sym} 700 840 0 1 {name=l52 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 840 0 0 {name=M6P L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 870 0 1 {name=l53 lab=an}
C {devices/lab_pin.sym} 1000 840 0 0 {name=l54 lab=p2b}
C {devices/lab_pin.sym} 1040 810 0 1 {name=l55 lab=outn}
C {devices/lab_pin.sym} 1040 840 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 840 0 0 {name=M7N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 810 0 1 {name=l57 lab=bp}
C {devices/lab_pin.sym} 1340 840 0 0 {name=l58 lab=p2}
C {devices/lab_pin.sym} 1380 870 0 1 {name=l59 lab=cmc}
C {devices/lab_pin.sym} 1380 840 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 840 0 0 {name=M7P L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 870 0 1 {name=l61 lab=bp}
C {devices/lab_pin.sym} 1680 840 0 0 {name=l62 lab=p2b}
C {devices/lab_pin.sym} 1720 810 0 1 {name=l63 lab=cmc}
C {devices/lab_pin.sym} 1720 840 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1040 0 0 {name=M8N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l65 lab=bn}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l66 lab=p2}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l67 lab=cmc}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 1040 0 0 {name=M8P L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 1070 0 1 {name=l69 lab=bn}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l70 lab=p2b}
C {devices/lab_pin.sym} 360 1010 0 1 {name=l71 lab=cmc}
C {devices/lab_pin.sym} 360 1040 0 1 {name=l72 lab=vdd}
C {devices/ipin.sym} -400 -120 0 0 {name=p1 lab=outp}
C {devices/ipin.sym} -400 -100 0 0 {name=p2 lab=outn}
C {devices/ipin.sym} -400 -80 0 0 {name=p3 lab=cmref}
C {devices/ipin.sym} -400 -60 0 0 {name=p4 lab=vcm}
C {devices/ipin.sym} -400 -40 0 0 {name=p5 lab=p1}
C {devices/ipin.sym} -400 -20 0 0 {name=p6 lab=p1b}
C {devices/ipin.sym} -400 0 0 0 {name=p7 lab=p2}
C {devices/ipin.sym} -400 20 0 0 {name=p8 lab=p2b}
C {devices/opin.sym} -400 40 0 0 {name=p9 lab=cmc}
C {devices/iopin.sym} -400 60 0 0 {name=p10 lab=vdd}
C {devices/iopin.sym} -400 80 0 0 {name=p11 lab=vss}
