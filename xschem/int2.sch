v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {int2.sch -- second integrator with Cs2 input branch} 0 -160 0 0 0.5 0.5 {}
T {OTA, CMFB and gates} -100 -60 0 0 0.4 0.4 {}
C {int_ota2.sym} 100 40 0 0 {name=X1}
C {devices/lab_pin.sym} 0 -20 0 0 {name=l1 lab=sumn}
C {devices/lab_pin.sym} 0 0 0 0 {name=l2 lab=sump}
C {devices/lab_pin.sym} 0 20 0 0 {name=l3 lab=cmc}
C {devices/lab_pin.sym} 200 -20 0 1 {name=l4 lab=ibias}
C {devices/lab_pin.sym} 200 0 0 1 {name=l5 lab=aop}
C {devices/lab_pin.sym} 200 20 0 1 {name=l6 lab=aon}
C {devices/lab_pin.sym} 200 40 0 1 {name=l7 lab=cmref}
C {devices/lab_pin.sym} 200 60 0 1 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 200 80 0 1 {name=l9 lab=vss}
T {sump drives aop in the opposite sense} 40 -20 0 0 0.2 0.2 {}
C {int2_cmfb.sym} 780 40 0 0 {name=X2}
C {devices/lab_pin.sym} 680 -40 0 0 {name=l10 lab=outp}
C {devices/lab_pin.sym} 680 -20 0 0 {name=l11 lab=outn}
C {devices/lab_pin.sym} 680 0 0 0 {name=l12 lab=cmref}
C {devices/lab_pin.sym} 680 20 0 0 {name=l13 lab=vcm}
C {devices/lab_pin.sym} 680 40 0 0 {name=l14 lab=p1}
C {devices/lab_pin.sym} 680 60 0 0 {name=l15 lab=p1b}
C {devices/lab_pin.sym} 680 80 0 0 {name=l16 lab=p2}
C {devices/lab_pin.sym} 680 100 0 0 {name=l17 lab=p2b}
C {devices/lab_pin.sym} 880 -40 0 1 {name=l18 lab=cmc}
C {devices/lab_pin.sym} 880 -20 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 880 0 0 1 {name=l20 lab=vss}
C {int2_ctrl.sym} 1460 40 0 0 {name=X3}
C {devices/lab_pin.sym} 1560 -80 0 1 {name=lx1 lab=p1b}
C {devices/lab_pin.sym} 1560 -60 0 1 {name=lx2 lab=p2b}
C {devices/lab_pin.sym} 1560 -40 0 1 {name=lx3 lab=si}
C {devices/lab_pin.sym} 1560 -20 0 1 {name=lx4 lab=oi}
C {devices/lab_pin.sym} 1560 0 0 1 {name=lx5 lab=oib}
C {devices/lab_pin.sym} 1560 20 0 1 {name=lx6 lab=sq}
C {devices/lab_pin.sym} 1560 40 0 1 {name=lx7 lab=oq}
C {devices/lab_pin.sym} 1560 60 0 1 {name=lx8 lab=oqb}
C {devices/lab_pin.sym} 1560 80 0 1 {name=lx9 lab=ri}
C {devices/lab_pin.sym} 1560 100 0 1 {name=lx10 lab=rib}
C {devices/lab_pin.sym} 1560 120 0 1 {name=lx11 lab=rq}
C {devices/lab_pin.sym} 1560 140 0 1 {name=lx12 lab=rqb}
C {devices/lab_pin.sym} 1560 160 0 1 {name=lx13 lab=rs}
C {devices/lab_pin.sym} 1560 180 0 1 {name=lx14 lab=vdd}
C {devices/lab_pin.sym} 1560 200 0 1 {name=lx15 lab=vss}
C {devices/lab_pin.sym} 1360 -80 0 0 {name=l21 lab=p1}
C {devices/lab_pin.sym} 1360 -60 0 0 {name=l22 lab=p2}
C {devices/lab_pin.sym} 1360 -40 0 0 {name=l23 lab=sel}
C {devices/lab_pin.sym} 1360 -20 0 0 {name=l24 lab=selb}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l25 lab=rst}
T {Input branch Cs2} -100 140 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 240 0 0 {name=C1P model=cap_mim_m3_1 W=10.8 L=10.8 MF=1 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {devices/lab_pin.sym} 0 210 0 0 {name=l39 lab=bp}
C {devices/lab_pin.sym} 0 270 0 0 {name=l40 lab=tp}
T {Cs2, 0.25 pF per side} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 240 0 0 {name=C1N model=cap_mim_m3_1 W=10.8 L=10.8 MF=1 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {devices/lab_pin.sym} 340 210 0 0 {name=l41 lab=bn}
C {devices/lab_pin.sym} 340 270 0 0 {name=l42 lab=tn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 240 0 0 {name=M1PN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 210 0 1 {name=l43 lab=bp}
C {devices/lab_pin.sym} 660 240 0 0 {name=l44 lab=p1}
C {devices/lab_pin.sym} 700 270 0 1 {name=l45 lab=inp}
C {devices/lab_pin.sym} 700 240 0 1 {name=l46 lab=vss}
T {samples int1 outputs} 720 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 240 0 0 {name=M1PP L=0.35 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 270 0 1 {name=l47 lab=bp}
C {devices/lab_pin.sym} 1000 240 0 0 {name=l48 lab=p1b}
C {devices/lab_pin.sym} 1040 210 0 1 {name=l49 lab=inp}
C {devices/lab_pin.sym} 1040 240 0 1 {name=l50 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 240 0 0 {name=M1NN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 210 0 1 {name=l51 lab=bn}
C {devices/lab_pin.sym} 1340 240 0 0 {name=l52 lab=p1}
C {devices/lab_pin.sym} 1380 270 0 1 {name=l53 lab=inn}
C {devices/lab_pin.sym} 1380 240 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 240 0 0 {name=M1NP L=0.35 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l55 lab=bn}
C {devices/lab_pin.sym} 1680 240 0 0 {name=l56 lab=p1b}
C {devices/lab_pin.sym} 1720 210 0 1 {name=l57 lab=inn}
C {devices/lab_pin.sym} 1720 240 0 1 {name=l58 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 440 0 0 {name=M2PN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l59 lab=bp}
C {devices/lab_pin.sym} -20 440 0 0 {name=l60 lab=p2}
C {devices/lab_pin.sym} 20 470 0 1 {name=l61 lab=vcm}
C {devices/lab_pin.sym} 20 440 0 1 {name=l62 lab=vss}
T {to VCM in phase 2} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 440 0 0 {name=M2PP L=0.35 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 470 0 1 {name=l63 lab=bp}
C {devices/lab_pin.sym} 320 440 0 0 {name=l64 lab=p2b}
C {devices/lab_pin.sym} 360 410 0 1 {name=l65 lab=vcm}
C {devices/lab_pin.sym} 360 440 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 440 0 0 {name=M2NN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 410 0 1 {name=l67 lab=bn}
C {devices/lab_pin.sym} 660 440 0 0 {name=l68 lab=p2}
C {devices/lab_pin.sym} 700 470 0 1 {name=l69 lab=vcm}
C {devices/lab_pin.sym} 700 440 0 1 {name=l70 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 440 0 0 {name=M2NP L=0.35 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 470 0 1 {name=l71 lab=bn}
C {devices/lab_pin.sym} 1000 440 0 0 {name=l72 lab=p2b}
C {devices/lab_pin.sym} 1040 410 0 1 {name=l73 lab=vcm}
C {devices/lab_pin.sym} 1040 440 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 440 0 0 {name=M3P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 410 0 1 {name=l75 lab=tp}
C {devices/lab_pin.sym} 1340 440 0 0 {name=l76 lab=p1}
C {devices/lab_pin.sym} 1380 470 0 1 {name=l77 lab=vcmi}
C {devices/lab_pin.sym} 1380 440 0 1 {name=l78 lab=vss}
T {summing side to VCMI} 1400 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 440 0 0 {name=M3N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 410 0 1 {name=l79 lab=tn}
C {devices/lab_pin.sym} 1680 440 0 0 {name=l80 lab=p1}
C {devices/lab_pin.sym} 1720 470 0 1 {name=l81 lab=vcmi}
C {devices/lab_pin.sym} 1720 440 0 1 {name=l82 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 640 0 0 {name=M4P L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l83 lab=tp}
C {devices/lab_pin.sym} -20 640 0 0 {name=l84 lab=p2}
C {devices/lab_pin.sym} 20 670 0 1 {name=l85 lab=sump}
C {devices/lab_pin.sym} 20 640 0 1 {name=l86 lab=vss}
T {into the summing node} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 640 0 0 {name=M4N L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 610 0 1 {name=l87 lab=tn}
C {devices/lab_pin.sym} 320 640 0 0 {name=l88 lab=p2}
C {devices/lab_pin.sym} 360 670 0 1 {name=l89 lab=sumn}
C {devices/lab_pin.sym} 360 640 0 1 {name=l90 lab=vss}
T {CI_I pair} -100 740 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 840 0 0 {name=CIP model=cap_mim_m3_1 W=10.8 L=10.8 MF=4 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {devices/lab_pin.sym} 0 810 0 0 {name=l91 lab=sip}
C {devices/lab_pin.sym} 0 870 0 0 {name=l92 lab=oip}
T {CI_I, 1 pF per side} 40 780 0 0 0.2 0.2 {}
T {mult = MF, because the kit draws MIM mismatch by mult and ignores MF} 40 795 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 840 0 0 {name=CIN model=cap_mim_m3_1 W=10.8 L=10.8 MF=4 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {devices/lab_pin.sym} 340 810 0 0 {name=l93 lab=sin}
C {devices/lab_pin.sym} 340 870 0 0 {name=l94 lab=oin}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 840 0 0 {name=MISP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 810 0 1 {name=l95 lab=sump}
C {devices/lab_pin.sym} 660 840 0 0 {name=l96 lab=si}
C {devices/lab_pin.sym} 700 870 0 1 {name=l97 lab=sip}
C {devices/lab_pin.sym} 700 840 0 1 {name=l98 lab=vss}
T {Ron x CI under 0.5 ns at ss_cold} 720 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 840 0 0 {name=MISN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 810 0 1 {name=l99 lab=sumn}
C {devices/lab_pin.sym} 1000 840 0 0 {name=l100 lab=si}
C {devices/lab_pin.sym} 1040 870 0 1 {name=l101 lab=sin}
C {devices/lab_pin.sym} 1040 840 0 1 {name=l102 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 840 0 0 {name=MIOPN L=0.15 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 810 0 1 {name=l103 lab=oip}
C {devices/lab_pin.sym} 1340 840 0 0 {name=l104 lab=oi}
C {devices/lab_pin.sym} 1380 870 0 1 {name=l105 lab=outp}
C {devices/lab_pin.sym} 1380 840 0 1 {name=l106 lab=vss}
T {LVT gate for 0.5 to 1.3 V} 1400 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 840 0 0 {name=MIOPP L=0.35 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 870 0 1 {name=l107 lab=oip}
C {devices/lab_pin.sym} 1680 840 0 0 {name=l108 lab=oib}
C {devices/lab_pin.sym} 1720 810 0 1 {name=l109 lab=outp}
C {devices/lab_pin.sym} 1720 840 0 1 {name=l110 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1040 0 0 {name=MIONN L=0.15 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l111 lab=oin}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l112 lab=oi}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l113 lab=outn}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l114 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 1040 0 0 {name=MIONP L=0.35 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 1070 0 1 {name=l115 lab=oin}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l116 lab=oib}
C {devices/lab_pin.sym} 360 1010 0 1 {name=l117 lab=outn}
C {devices/lab_pin.sym} 360 1040 0 1 {name=l118 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 1040 0 0 {name=MIRP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 1010 0 1 {name=l119 lab=sip}
C {devices/lab_pin.sym} 660 1040 0 0 {name=l120 lab=ri}
C {devices/lab_pin.sym} 700 1070 0 1 {name=l121 lab=vcmi}
C {devices/lab_pin.sym} 700 1040 0 1 {name=l122 lab=vss}
T {reset to VCMI, whole phase 2} 720 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 1040 0 0 {name=MIRN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 1010 0 1 {name=l123 lab=sin}
C {devices/lab_pin.sym} 1000 1040 0 0 {name=l124 lab=ri}
C {devices/lab_pin.sym} 1040 1070 0 1 {name=l125 lab=vcmi}
C {devices/lab_pin.sym} 1040 1040 0 1 {name=l126 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 1040 0 0 {name=MIVPN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 1010 0 1 {name=l127 lab=oip}
C {devices/lab_pin.sym} 1340 1040 0 0 {name=l128 lab=ri}
C {devices/lab_pin.sym} 1380 1070 0 1 {name=l129 lab=vcm}
C {devices/lab_pin.sym} 1380 1040 0 1 {name=l130 lab=vss}
T {reset to VCM} 1400 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1040 0 0 {name=MIVPP L=0.35 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1070 0 1 {name=l131 lab=oip}
C {devices/lab_pin.sym} 1680 1040 0 0 {name=l132 lab=rib}
C {devices/lab_pin.sym} 1720 1010 0 1 {name=l133 lab=vcm}
C {devices/lab_pin.sym} 1720 1040 0 1 {name=l134 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1240 0 0 {name=MIVNN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1210 0 1 {name=l135 lab=oin}
C {devices/lab_pin.sym} -20 1240 0 0 {name=l136 lab=ri}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l137 lab=vcm}
C {devices/lab_pin.sym} 20 1240 0 1 {name=l138 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 1240 0 0 {name=MIVNP L=0.35 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 1270 0 1 {name=l139 lab=oin}
C {devices/lab_pin.sym} 320 1240 0 0 {name=l140 lab=rib}
C {devices/lab_pin.sym} 360 1210 0 1 {name=l141 lab=vcm}
C {devices/lab_pin.sym} 360 1240 0 1 {name=l142 lab=vdd}
C {devices/capa.sym} 680 1240 0 0 {name=CwIP m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 680 1210 0 0 {name=l143 lab=sip}
C {devices/lab_pin.sym} 680 1270 0 0 {name=l144 lab=vss}
T {wire load estimate} 720 1180 0 0 0.2 0.2 {}
C {devices/capa.sym} 1020 1240 0 0 {name=CwIN m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1020 1210 0 0 {name=l145 lab=sin}
C {devices/lab_pin.sym} 1020 1270 0 0 {name=l146 lab=vss}
T {wire load estimate} 1060 1180 0 0 0.2 0.2 {}
T {CI_Q pair} -100 1340 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1440 0 0 {name=CQP model=cap_mim_m3_1 W=10.8 L=10.8 MF=4 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {devices/lab_pin.sym} 0 1410 0 0 {name=l147 lab=sqp}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l148 lab=oqp}
T {CI_Q, 1 pF per side} 40 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 1440 0 0 {name=CQN model=cap_mim_m3_1 W=10.8 L=10.8 MF=4 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {devices/lab_pin.sym} 340 1410 0 0 {name=l149 lab=sqn}
C {devices/lab_pin.sym} 340 1470 0 0 {name=l150 lab=oqn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 1440 0 0 {name=MQSP L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 1410 0 1 {name=l151 lab=sump}
C {devices/lab_pin.sym} 660 1440 0 0 {name=l152 lab=sq}
C {devices/lab_pin.sym} 700 1470 0 1 {name=l153 lab=sqp}
C {devices/lab_pin.sym} 700 1440 0 1 {name=l154 lab=vss}
T {Ron x CI under 0.5 ns at ss_cold} 720 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 1440 0 0 {name=MQSN L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 1410 0 1 {name=l155 lab=sumn}
C {devices/lab_pin.sym} 1000 1440 0 0 {name=l156 lab=sq}
C {devices/lab_pin.sym} 1040 1470 0 1 {name=l157 lab=sqn}
C {devices/lab_pin.sym} 1040 1440 0 1 {name=l158 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 1440 0 0 {name=MQOPN L=0.15 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 1410 0 1 {name=l159 lab=oqp}
C {devices/lab_pin.sym} 1340 1440 0 0 {name=l160 lab=oq}
C {devices/lab_pin.sym} 1380 1470 0 1 {name=l161 lab=outp}
C {devices/lab_pin.sym} 1380 1440 0 1 {name=l162 lab=vss}
T {LVT gate for 0.5 to 1.3 V} 1400 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1440 0 0 {name=MQOPP L=0.35 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1470 0 1 {name=l163 lab=oqp}
C {devices/lab_pin.sym} 1680 1440 0 0 {name=l164 lab=oqb}
C {devices/lab_pin.sym} 1720 1410 0 1 {name=l165 lab=outp}
C {devices/lab_pin.sym} 1720 1440 0 1 {name=l166 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1640 0 0 {name=MQONN L=0.15 W=14 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1610 0 1 {name=l167 lab=oqn}
C {devices/lab_pin.sym} -20 1640 0 0 {name=l168 lab=oq}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l169 lab=outn}
C {devices/lab_pin.sym} 20 1640 0 1 {name=l170 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 1640 0 0 {name=MQONP L=0.35 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 1670 0 1 {name=l171 lab=oqn}
C {devices/lab_pin.sym} 320 1640 0 0 {name=l172 lab=oqb}
C {devices/lab_pin.sym} 360 1610 0 1 {name=l173 lab=outn}
C {devices/lab_pin.sym} 360 1640 0 1 {name=l174 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 1640 0 0 {name=MQRP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 1610 0 1 {name=l175 lab=sqp}
C {devices/lab_pin.sym} 660 1640 0 0 {name=l176 lab=rq}
C {devices/lab_pin.sym} 700 1670 0 1 {name=l177 lab=vcmi}
C {devices/lab_pin.sym} 700 1640 0 1 {name=l178 lab=vss}
T {reset to VCMI, whole phase 2} 720 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 1640 0 0 {name=MQRN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 1610 0 1 {name=l179 lab=sqn}
C {devices/lab_pin.sym} 1000 1640 0 0 {name=l180 lab=rq}
C {devices/lab_pin.sym} 1040 1670 0 1 {name=l181 lab=vcmi}
C {devices/lab_pin.sym} 1040 1640 0 1 {name=l182 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 1640 0 0 {name=MQVPN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 1610 0 1 {name=l183 lab=oqp}
C {devices/lab_pin.sym} 1340 1640 0 0 {name=l184 lab=rq}
C {devices/lab_pin.sym} 1380 1670 0 1 {name=l185 lab=vcm}
C {devices/lab_pin.sym} 1380 1640 0 1 {name=l186 lab=vss}
T {reset to VCM} 1400 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1640 0 0 {name=MQVPP L=0.35 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1670 0 1 {name=l187 lab=oqp}
C {devices/lab_pin.sym} 1680 1640 0 0 {name=l188 lab=rqb}
C {devices/lab_pin.sym} 1720 1610 0 1 {name=l189 lab=vcm}
C {devices/lab_pin.sym} 1720 1640 0 1 {name=l190 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1840 0 0 {name=MQVNN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1810 0 1 {name=l191 lab=oqn}
C {devices/lab_pin.sym} -20 1840 0 0 {name=l192 lab=rq}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l193 lab=vcm}
C {devices/lab_pin.sym} 20 1840 0 1 {name=l194 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 1840 0 0 {name=MQVNP L=0.35 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 1870 0 1 {name=l195 lab=oqn}
C {devices/lab_pin.sym} 320 1840 0 0 {name=l196 lab=rqb}
C {devices/lab_pin.sym} 360 1810 0 1 {name=l197 lab=vcm}
C {devices/lab_pin.sym} 360 1840 0 1 {name=l198 lab=vdd}
C {devices/capa.sym} 680 1840 0 0 {name=CwQP m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 680 1810 0 0 {name=l199 lab=sqp}
C {devices/lab_pin.sym} 680 1870 0 0 {name=l200 lab=vss}
T {wire load estimate} 720 1780 0 0 0.2 0.2 {}
C {devices/capa.sym} 1020 1840 0 0 {name=CwQN m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1020 1810 0 0 {name=l201 lab=sqn}
C {devices/lab_pin.sym} 1020 1870 0 0 {name=l202 lab=vss}
T {wire load estimate} 1060 1780 0 0 0.2 0.2 {}
T {Summing-node reset} -100 1940 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 2040 0 0 {name=M5P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 2010 0 1 {name=l203 lab=sump}
C {devices/lab_pin.sym} -20 2040 0 0 {name=l204 lab=rs}
C {devices/lab_pin.sym} 20 2070 0 1 {name=l205 lab=vcmi}
C {devices/lab_pin.sym} 20 2040 0 1 {name=l206 lab=vss}
T {own switch per side} 40 1980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 2040 0 0 {name=M5N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 2010 0 1 {name=l207 lab=sumn}
C {devices/lab_pin.sym} 320 2040 0 0 {name=l208 lab=rs}
C {devices/lab_pin.sym} 360 2070 0 1 {name=l209 lab=vcmi}
C {devices/lab_pin.sym} 360 2040 0 1 {name=l210 lab=vss}
T {Wire loads} -100 2140 0 0 0.4 0.4 {}
C {devices/capa.sym} 0 2240 0 0 {name=Cw1 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2210 0 0 {name=l211 lab=sump}
C {devices/lab_pin.sym} 0 2270 0 0 {name=l212 lab=vss}
T {wire load estimate} 40 2180 0 0 0.2 0.2 {}
C {devices/capa.sym} 340 2240 0 0 {name=Cw2 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 340 2210 0 0 {name=l213 lab=sumn}
C {devices/lab_pin.sym} 340 2270 0 0 {name=l214 lab=vss}
T {wire load estimate} 380 2180 0 0 0.2 0.2 {}
C {devices/capa.sym} 680 2240 0 0 {name=Cw3 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 680 2210 0 0 {name=l215 lab=outp}
C {devices/lab_pin.sym} 680 2270 0 0 {name=l216 lab=vss}
T {wire load estimate} 720 2180 0 0 0.2 0.2 {}
C {devices/capa.sym} 1020 2240 0 0 {name=Cw4 m=1 value=30f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1020 2210 0 0 {name=l217 lab=outn}
C {devices/lab_pin.sym} 1020 2270 0 0 {name=l218 lab=vss}
T {wire load estimate} 1060 2180 0 0 0.2 0.2 {}
C {devices/capa.sym} 1360 2240 0 0 {name=Cw5 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1360 2210 0 0 {name=l219 lab=aop}
C {devices/lab_pin.sym} 1360 2270 0 0 {name=l220 lab=vss}
T {wire load estimate} 1400 2180 0 0 0.2 0.2 {}
C {devices/capa.sym} 1700 2240 0 0 {name=Cw6 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1700 2210 0 0 {name=l221 lab=aon}
C {devices/lab_pin.sym} 1700 2270 0 0 {name=l222 lab=vss}
T {wire load estimate} 1740 2180 0 0 0.2 0.2 {}
C {devices/capa.sym} 0 2440 0 0 {name=Cw7 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 0 2410 0 0 {name=l223 lab=p1}
C {devices/lab_pin.sym} 0 2470 0 0 {name=l224 lab=vss}
T {wire load estimate, clock lines} 40 2380 0 0 0.2 0.2 {}
C {devices/capa.sym} 340 2440 0 0 {name=Cw8 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 340 2410 0 0 {name=l225 lab=p2}
C {devices/lab_pin.sym} 340 2470 0 0 {name=l226 lab=vss}
T {wire load estimate} 380 2380 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -120 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -100 0 0 {name=p2 lab=inn}
C {devices/opin.sym} -400 -80 0 0 {name=p3 lab=aop}
C {devices/opin.sym} -400 -60 0 0 {name=p4 lab=aon}
C {devices/iopin.sym} -400 -40 0 0 {name=p5 lab=outp}
C {devices/iopin.sym} -400 -20 0 0 {name=p6 lab=outn}
C {devices/ipin.sym} -400 0 0 0 {name=p7 lab=p1}
C {devices/ipin.sym} -400 20 0 0 {name=p8 lab=p2}
C {devices/ipin.sym} -400 40 0 0 {name=p9 lab=sel}
C {devices/ipin.sym} -400 60 0 0 {name=p10 lab=selb}
C {devices/ipin.sym} -400 80 0 0 {name=p11 lab=rst}
C {devices/ipin.sym} -400 100 0 0 {name=p12 lab=vcm}
C {devices/ipin.sym} -400 120 0 0 {name=p13 lab=vcmi}
C {devices/iopin.sym} -400 140 0 0 {name=p14 lab=ibias}
C {devices/iopin.sym} -400 160 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} -400 180 0 0 {name=p16 lab=vss}
