v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {int_ctrl.sch -- integrator select and reset gates} 0 -160 0 0 0.5 0.5 {}
T {Phase complements} -100 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 40 0 0 {name=M1N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 10 0 1 {name=l1 lab=p1b}
C {devices/lab_pin.sym} -20 40 0 0 {name=l2 lab=p1}
C {devices/lab_pin.sym} 20 70 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 40 0 1 {name=l4 lab=vss}
T {drives CMFB gates only} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 340 40 0 0 {name=M1P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 70 0 1 {name=l5 lab=p1b}
C {devices/lab_pin.sym} 320 40 0 0 {name=l6 lab=p1}
C {devices/lab_pin.sym} 360 10 0 1 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 360 40 0 1 {name=l8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 680 40 0 0 {name=M2N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 10 0 1 {name=l9 lab=p2b}
C {devices/lab_pin.sym} 660 40 0 0 {name=l10 lab=p2}
C {devices/lab_pin.sym} 700 70 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 700 40 0 1 {name=l12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1020 40 0 0 {name=M2P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 70 0 1 {name=l13 lab=p2b}
C {devices/lab_pin.sym} 1000 40 0 0 {name=l14 lab=p2}
C {devices/lab_pin.sym} 1040 10 0 1 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 1040 40 0 1 {name=l16 lab=vdd}
T {Reset in phase 2} -100 140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M3NA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l17 lab=rsb}
C {devices/lab_pin.sym} -20 240 0 0 {name=l18 lab=rst}
C {devices/lab_pin.sym} 20 270 0 1 {name=l19 lab=m3x}
C {devices/lab_pin.sym} 20 240 0 1 {name=l20 lab=vss}
T {reset only while p2 is high} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 240 0 0 {name=M3NB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 210 0 1 {name=l21 lab=m3x}
C {devices/lab_pin.sym} 320 240 0 0 {name=l22 lab=p2}
C {devices/lab_pin.sym} 360 270 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 360 240 0 1 {name=l24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 240 0 0 {name=M3PA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 270 0 1 {name=l25 lab=rsb}
C {devices/lab_pin.sym} 660 240 0 0 {name=l26 lab=rst}
C {devices/lab_pin.sym} 700 210 0 1 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 700 240 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 240 0 0 {name=M3PB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 270 0 1 {name=l29 lab=rsb}
C {devices/lab_pin.sym} 1000 240 0 0 {name=l30 lab=p2}
C {devices/lab_pin.sym} 1040 210 0 1 {name=l31 lab=vdd}
C {devices/lab_pin.sym} 1040 240 0 1 {name=l32 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 240 0 0 {name=M4N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 210 0 1 {name=l33 lab=rs}
C {devices/lab_pin.sym} 1340 240 0 0 {name=l34 lab=rsb}
C {devices/lab_pin.sym} 1380 270 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} 1380 240 0 1 {name=l36 lab=vss}
T {summing-node reset gates} 1400 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 240 0 0 {name=M4P L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l37 lab=rs}
C {devices/lab_pin.sym} 1680 240 0 0 {name=l38 lab=rsb}
C {devices/lab_pin.sym} 1720 210 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 1720 240 0 1 {name=l40 lab=vdd}
T {Pair I select and reset} -100 340 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 440 0 0 {name=M5NA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l41 lab=sib}
C {devices/lab_pin.sym} -20 440 0 0 {name=l42 lab=sel}
C {devices/lab_pin.sym} 20 470 0 1 {name=l43 lab=m5x}
C {devices/lab_pin.sym} 20 440 0 1 {name=l44 lab=vss}
T {select opens during reset} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 440 0 0 {name=M5NB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 410 0 1 {name=l45 lab=m5x}
C {devices/lab_pin.sym} 320 440 0 0 {name=l46 lab=dsb}
C {devices/lab_pin.sym} 360 470 0 1 {name=l47 lab=vss}
C {devices/lab_pin.sym} 360 440 0 1 {name=l48 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 440 0 0 {name=M5PA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 470 0 1 {name=l49 lab=sib}
C {devices/lab_pin.sym} 660 440 0 0 {name=l50 lab=sel}
C {devices/lab_pin.sym} 700 410 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 700 440 0 1 {name=l52 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 440 0 0 {name=M5PB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 470 0 1 {name=l53 lab=sib}
C {devices/lab_pin.sym} 1000 440 0 0 {name=l54 lab=dsb}
C {devices/lab_pin.sym} 1040 410 0 1 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1040 440 0 1 {name=l56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 440 0 0 {name=M6N L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 410 0 1 {name=l57 lab=si}
C {devices/lab_pin.sym} 1340 440 0 0 {name=l58 lab=sib}
C {devices/lab_pin.sym} 1380 470 0 1 {name=l59 lab=vss}
C {devices/lab_pin.sym} 1380 440 0 1 {name=l60 lab=vss}
T {drives the summing-side select switches} 1400 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1700 440 0 0 {name=M6P L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 470 0 1 {name=l61 lab=si}
C {devices/lab_pin.sym} 1680 440 0 0 {name=l62 lab=sib}
C {devices/lab_pin.sym} 1720 410 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 1720 440 0 1 {name=l64 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 640 0 0 {name=M7NA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l65 lab=rib}
C {devices/lab_pin.sym} -20 640 0 0 {name=l66 lab=sel}
C {devices/lab_pin.sym} 20 670 0 1 {name=l67 lab=m7x}
C {devices/lab_pin.sym} 20 640 0 1 {name=l68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 640 0 0 {name=M7NB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 610 0 1 {name=l69 lab=m7x}
C {devices/lab_pin.sym} 320 640 0 0 {name=l70 lab=rs}
C {devices/lab_pin.sym} 360 670 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 360 640 0 1 {name=l72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 640 0 0 {name=M7PA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 670 0 1 {name=l73 lab=rib}
C {devices/lab_pin.sym} 660 640 0 0 {name=l74 lab=sel}
C {devices/lab_pin.sym} 700 610 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 700 640 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 640 0 0 {name=M7PB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 670 0 1 {name=l77 lab=rib}
C {devices/lab_pin.sym} 1000 640 0 0 {name=l78 lab=rs}
C {devices/lab_pin.sym} 1040 610 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1040 640 0 1 {name=l80 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 640 0 0 {name=M8N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 610 0 1 {name=l81 lab=ri}
C {devices/lab_pin.sym} 1340 640 0 0 {name=l82 lab=rib}
C {devices/lab_pin.sym} 1380 670 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1380 640 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 640 0 0 {name=M8P L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 670 0 1 {name=l85 lab=ri}
C {devices/lab_pin.sym} 1680 640 0 0 {name=l86 lab=rib}
C {devices/lab_pin.sym} 1720 610 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 1720 640 0 1 {name=l88 lab=vdd}
T {Pair Q select and reset} -100 740 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 840 0 0 {name=M9NA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 1 {name=l89 lab=sqb}
C {devices/lab_pin.sym} -20 840 0 0 {name=l90 lab=selb}
C {devices/lab_pin.sym} 20 870 0 1 {name=l91 lab=m9x}
C {devices/lab_pin.sym} 20 840 0 1 {name=l92 lab=vss}
T {as pair I} 40 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 840 0 0 {name=M9NB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 810 0 1 {name=l93 lab=m9x}
C {devices/lab_pin.sym} 320 840 0 0 {name=l94 lab=dsb}
C {devices/lab_pin.sym} 360 870 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 360 840 0 1 {name=l96 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 840 0 0 {name=M9PA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 870 0 1 {name=l97 lab=sqb}
C {devices/lab_pin.sym} 660 840 0 0 {name=l98 lab=selb}
C {devices/lab_pin.sym} 700 810 0 1 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 700 840 0 1 {name=l100 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 840 0 0 {name=M9PB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 870 0 1 {name=l101 lab=sqb}
C {devices/lab_pin.sym} 1000 840 0 0 {name=l102 lab=dsb}
C {devices/lab_pin.sym} 1040 810 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 1040 840 0 1 {name=l104 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 840 0 0 {name=M10N L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 810 0 1 {name=l105 lab=sq}
C {devices/lab_pin.sym} 1340 840 0 0 {name=l106 lab=sqb}
C {devices/lab_pin.sym} 1380 870 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1380 840 0 1 {name=l108 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 840 0 0 {name=M10P L=0.15 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 870 0 1 {name=l109 lab=sq}
C {devices/lab_pin.sym} 1680 840 0 0 {name=l110 lab=sqb}
C {devices/lab_pin.sym} 1720 810 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1720 840 0 1 {name=l112 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 0 1040 0 0 {name=M11NA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l113 lab=rqb}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l114 lab=selb}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l115 lab=m11x}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l116 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 1040 0 0 {name=M11NB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1010 0 1 {name=l117 lab=m11x}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l118 lab=rs}
C {devices/lab_pin.sym} 360 1070 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 360 1040 0 1 {name=l120 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 1040 0 0 {name=M11PA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1070 0 1 {name=l121 lab=rqb}
C {devices/lab_pin.sym} 660 1040 0 0 {name=l122 lab=selb}
C {devices/lab_pin.sym} 700 1010 0 1 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 700 1040 0 1 {name=l124 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1040 0 0 {name=M11PB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1070 0 1 {name=l125 lab=rqb}
C {devices/lab_pin.sym} 1000 1040 0 0 {name=l126 lab=rs}
C {devices/lab_pin.sym} 1040 1010 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 1040 1040 0 1 {name=l128 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1040 0 0 {name=M12N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1010 0 1 {name=l129 lab=rq}
C {devices/lab_pin.sym} 1340 1040 0 0 {name=l130 lab=rqb}
C {devices/lab_pin.sym} 1380 1070 0 1 {name=l131 lab=vss}
C {devices/lab_pin.sym} 1380 1040 0 1 {name=l132 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1040 0 0 {name=M12P L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1070 0 1 {name=l133 lab=rq}
C {devices/lab_pin.sym} 1680 1040 0 0 {name=l134 lab=rqb}
C {devices/lab_pin.sym} 1720 1010 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 1720 1040 0 1 {name=l136 lab=vdd}
T {Select hold-off: the pair stays off the OTA from p1 falling to the end of a reset clock,} -100 1480 0 0 0.4 0.4 {}
T {because p2 falls in the gap before clkgen has cleared rst and changed sel} -100 1510 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1600 0 0 {name=M13NA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1570 0 1 {name=ld1 lab=dsb}
C {devices/lab_pin.sym} -20 1600 0 0 {name=ld2 lab=rst}
C {devices/lab_pin.sym} 20 1630 0 1 {name=ld3 lab=m13x}
C {devices/lab_pin.sym} 20 1600 0 1 {name=ld4 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 1600 0 0 {name=M13NB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1570 0 1 {name=ld5 lab=m13x}
C {devices/lab_pin.sym} 320 1600 0 0 {name=ld6 lab=p1b}
C {devices/lab_pin.sym} 360 1630 0 1 {name=ld7 lab=vss}
C {devices/lab_pin.sym} 360 1600 0 1 {name=ld8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 1600 0 0 {name=M13PA L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1630 0 1 {name=ld9 lab=dsb}
C {devices/lab_pin.sym} 660 1600 0 0 {name=ld10 lab=rst}
C {devices/lab_pin.sym} 700 1570 0 1 {name=ld11 lab=vdd}
C {devices/lab_pin.sym} 700 1600 0 1 {name=ld12 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1600 0 0 {name=M13PB L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1630 0 1 {name=ld13 lab=dsb}
C {devices/lab_pin.sym} 1000 1600 0 0 {name=ld14 lab=p1b}
C {devices/lab_pin.sym} 1040 1570 0 1 {name=ld15 lab=vdd}
C {devices/lab_pin.sym} 1040 1600 0 1 {name=ld16 lab=vdd}
T {minimum NAND, drives two gate pairs} 1100 1590 0 0 0.3 0.3 {}
T {Pair I output-side select} -100 1700 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MDI1N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=lo1 lab=di1}
C {devices/lab_pin.sym} -20 1800 0 0 {name=lo2 lab=si}
C {devices/lab_pin.sym} 20 1830 0 1 {name=lo3 lab=vss}
C {devices/lab_pin.sym} 20 1800 0 1 {name=lo4 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 340 1800 0 0 {name=MDI1P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1770 0 1 {name=lo5 lab=vdd}
C {devices/lab_pin.sym} 320 1800 0 0 {name=lo6 lab=si}
C {devices/lab_pin.sym} 360 1830 0 1 {name=lo7 lab=di1}
C {devices/lab_pin.sym} 360 1800 0 1 {name=lo8 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 680 1800 0 0 {name=MDI2N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1770 0 1 {name=lo9 lab=di2}
C {devices/lab_pin.sym} 660 1800 0 0 {name=lo10 lab=di1}
C {devices/lab_pin.sym} 700 1830 0 1 {name=lo11 lab=vss}
C {devices/lab_pin.sym} 700 1800 0 1 {name=lo12 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1020 1800 0 0 {name=MDI2P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1770 0 1 {name=lo13 lab=vdd}
C {devices/lab_pin.sym} 1000 1800 0 0 {name=lo14 lab=di1}
C {devices/lab_pin.sym} 1040 1830 0 1 {name=lo15 lab=di2}
C {devices/lab_pin.sym} 1040 1800 0 1 {name=lo16 lab=vdd}
T {minimum inverters, delay tap} 40 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2000 0 0 {name=MNIA L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=lo17 lab=ni}
C {devices/lab_pin.sym} -20 2000 0 0 {name=lo18 lab=si}
C {devices/lab_pin.sym} 20 2030 0 1 {name=lo19 lab=vss}
C {devices/lab_pin.sym} 20 2000 0 1 {name=lo20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 2000 0 0 {name=MNIB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1970 0 1 {name=lo21 lab=ni}
C {devices/lab_pin.sym} 320 2000 0 0 {name=lo22 lab=di2}
C {devices/lab_pin.sym} 360 2030 0 1 {name=lo23 lab=vss}
C {devices/lab_pin.sym} 360 2000 0 1 {name=lo24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 2000 0 0 {name=MNIPA L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1970 0 1 {name=lo25 lab=vdd}
C {devices/lab_pin.sym} 660 2000 0 0 {name=lo26 lab=si}
C {devices/lab_pin.sym} 700 2030 0 1 {name=lo27 lab=nix}
C {devices/lab_pin.sym} 700 2000 0 1 {name=lo28 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 2000 0 0 {name=MNIPB L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1970 0 1 {name=lo29 lab=nix}
C {devices/lab_pin.sym} 1000 2000 0 0 {name=lo30 lab=di2}
C {devices/lab_pin.sym} 1040 2030 0 1 {name=lo31 lab=ni}
C {devices/lab_pin.sym} 1040 2000 0 1 {name=lo32 lab=vdd}
T {minimum NOR, stacked PMOS doubled} 40 1940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1800 0 0 {name=MOI1N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1770 0 1 {name=lo33 lab=oi}
C {devices/lab_pin.sym} 1340 1800 0 0 {name=lo34 lab=ni}
C {devices/lab_pin.sym} 1380 1830 0 1 {name=lo35 lab=vss}
C {devices/lab_pin.sym} 1380 1800 0 1 {name=lo36 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 1800 0 0 {name=MOI1P L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1770 0 1 {name=lo37 lab=vdd}
C {devices/lab_pin.sym} 1680 1800 0 0 {name=lo38 lab=ni}
C {devices/lab_pin.sym} 1720 1830 0 1 {name=lo39 lab=oi}
C {devices/lab_pin.sym} 1720 1800 0 1 {name=lo40 lab=vdd}
T {drives the output NMOS gates} 1400 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2000 0 0 {name=MOI2N L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1970 0 1 {name=lo41 lab=oib}
C {devices/lab_pin.sym} 1340 2000 0 0 {name=lo42 lab=oi}
C {devices/lab_pin.sym} 1380 2030 0 1 {name=lo43 lab=vss}
C {devices/lab_pin.sym} 1380 2000 0 1 {name=lo44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 2000 0 0 {name=MOI2P L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 1970 0 1 {name=lo45 lab=vdd}
C {devices/lab_pin.sym} 1680 2000 0 0 {name=lo46 lab=oi}
C {devices/lab_pin.sym} 1720 2030 0 1 {name=lo47 lab=oib}
C {devices/lab_pin.sym} 1720 2000 0 1 {name=lo48 lab=vdd}
T {drives up to 2 x 100 um of PMOS gate} 1400 1940 0 0 0.2 0.2 {}
T {Pair Q output-side select} -100 2100 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2200 0 0 {name=MDQ1N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2170 0 1 {name=lo49 lab=dq1}
C {devices/lab_pin.sym} -20 2200 0 0 {name=lo50 lab=sq}
C {devices/lab_pin.sym} 20 2230 0 1 {name=lo51 lab=vss}
C {devices/lab_pin.sym} 20 2200 0 1 {name=lo52 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 340 2200 0 0 {name=MDQ1P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 2170 0 1 {name=lo53 lab=vdd}
C {devices/lab_pin.sym} 320 2200 0 0 {name=lo54 lab=sq}
C {devices/lab_pin.sym} 360 2230 0 1 {name=lo55 lab=dq1}
C {devices/lab_pin.sym} 360 2200 0 1 {name=lo56 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 680 2200 0 0 {name=MDQ2N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 2170 0 1 {name=lo57 lab=dq2}
C {devices/lab_pin.sym} 660 2200 0 0 {name=lo58 lab=dq1}
C {devices/lab_pin.sym} 700 2230 0 1 {name=lo59 lab=vss}
C {devices/lab_pin.sym} 700 2200 0 1 {name=lo60 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1020 2200 0 0 {name=MDQ2P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 2170 0 1 {name=lo61 lab=vdd}
C {devices/lab_pin.sym} 1000 2200 0 0 {name=lo62 lab=dq1}
C {devices/lab_pin.sym} 1040 2230 0 1 {name=lo63 lab=dq2}
C {devices/lab_pin.sym} 1040 2200 0 1 {name=lo64 lab=vdd}
T {minimum inverters, delay tap} 40 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MNQA L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 2370 0 1 {name=lo65 lab=nq}
C {devices/lab_pin.sym} -20 2400 0 0 {name=lo66 lab=sq}
C {devices/lab_pin.sym} 20 2430 0 1 {name=lo67 lab=vss}
C {devices/lab_pin.sym} 20 2400 0 1 {name=lo68 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 340 2400 0 0 {name=MNQB L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 2370 0 1 {name=lo69 lab=nq}
C {devices/lab_pin.sym} 320 2400 0 0 {name=lo70 lab=dq2}
C {devices/lab_pin.sym} 360 2430 0 1 {name=lo71 lab=vss}
C {devices/lab_pin.sym} 360 2400 0 1 {name=lo72 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 680 2400 0 0 {name=MNQPA L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 2370 0 1 {name=lo73 lab=vdd}
C {devices/lab_pin.sym} 660 2400 0 0 {name=lo74 lab=sq}
C {devices/lab_pin.sym} 700 2430 0 1 {name=lo75 lab=nqx}
C {devices/lab_pin.sym} 700 2400 0 1 {name=lo76 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1020 2400 0 0 {name=MNQPB L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 2370 0 1 {name=lo77 lab=nqx}
C {devices/lab_pin.sym} 1000 2400 0 0 {name=lo78 lab=dq2}
C {devices/lab_pin.sym} 1040 2430 0 1 {name=lo79 lab=nq}
C {devices/lab_pin.sym} 1040 2400 0 1 {name=lo80 lab=vdd}
T {minimum NOR, stacked PMOS doubled} 40 2340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2200 0 0 {name=MOQ1N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2170 0 1 {name=lo81 lab=oq}
C {devices/lab_pin.sym} 1340 2200 0 0 {name=lo82 lab=nq}
C {devices/lab_pin.sym} 1380 2230 0 1 {name=lo83 lab=vss}
C {devices/lab_pin.sym} 1380 2200 0 1 {name=lo84 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 2200 0 0 {name=MOQ1P L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 2170 0 1 {name=lo85 lab=vdd}
C {devices/lab_pin.sym} 1680 2200 0 0 {name=lo86 lab=nq}
C {devices/lab_pin.sym} 1720 2230 0 1 {name=lo87 lab=oq}
C {devices/lab_pin.sym} 1720 2200 0 1 {name=lo88 lab=vdd}
T {drives the output NMOS gates} 1400 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2400 0 0 {name=MOQ2N L=0.15 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2370 0 1 {name=lo89 lab=oqb}
C {devices/lab_pin.sym} 1340 2400 0 0 {name=lo90 lab=oq}
C {devices/lab_pin.sym} 1380 2430 0 1 {name=lo91 lab=vss}
C {devices/lab_pin.sym} 1380 2400 0 1 {name=lo92 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1700 2400 0 0 {name=MOQ2P L=0.15 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1720 2370 0 1 {name=lo93 lab=vdd}
C {devices/lab_pin.sym} 1680 2400 0 0 {name=lo94 lab=oq}
C {devices/lab_pin.sym} 1720 2430 0 1 {name=lo95 lab=oqb}
C {devices/lab_pin.sym} 1720 2400 0 1 {name=lo96 lab=vdd}
T {drives up to 2 x 100 um of PMOS gate} 1400 2340 0 0 0.2 0.2 {}
T {The output-side gates open one delay tap after the summing-side switch. A kick from the output} -100 2700 0 0 0.4 0.4 {}
T {devices then finds the summing plate already floating, so the pair keeps its charge.} -100 2730 0 0 0.4 0.4 {}
C {devices/ipin.sym} -400 -120 0 0 {name=p1 lab=p1}
C {devices/ipin.sym} -400 -100 0 0 {name=p2 lab=p2}
C {devices/ipin.sym} -400 -80 0 0 {name=p3 lab=sel}
C {devices/ipin.sym} -400 -60 0 0 {name=p4 lab=selb}
C {devices/ipin.sym} -400 -40 0 0 {name=p5 lab=rst}
C {devices/opin.sym} -400 -20 0 0 {name=p6 lab=p1b}
C {devices/opin.sym} -400 0 0 0 {name=p7 lab=p2b}
C {devices/opin.sym} -400 20 0 0 {name=p8 lab=si}
C {devices/opin.sym} -400 40 0 0 {name=p9 lab=oi}
C {devices/opin.sym} -400 50 0 0 {name=p19 lab=oib}
C {devices/opin.sym} -400 60 0 0 {name=p10 lab=sq}
C {devices/opin.sym} -400 80 0 0 {name=p11 lab=oq}
C {devices/opin.sym} -400 90 0 0 {name=p20 lab=oqb}
C {devices/opin.sym} -400 100 0 0 {name=p12 lab=ri}
C {devices/opin.sym} -400 120 0 0 {name=p13 lab=rib}
C {devices/opin.sym} -400 140 0 0 {name=p14 lab=rq}
C {devices/opin.sym} -400 160 0 0 {name=p15 lab=rqb}
C {devices/opin.sym} -400 180 0 0 {name=p16 lab=rs}
C {devices/iopin.sym} -400 200 0 0 {name=p17 lab=vdd}
C {devices/iopin.sym} -400 220 0 0 {name=p18 lab=vss}
