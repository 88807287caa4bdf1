v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {int1.sch -- first integrator, two CI pairs} 0 -160 0 0 0.5 0.5 {}
T {OTA, CMFB and gates} -100 -60 0 0 0.4 0.4 {}
C {int_ota1.sym} 100 40 0 0 {name=X1}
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
C {int_cmfb.sym} 780 40 0 0 {name=X2}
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
C {int_ctrl.sym} 1460 40 0 0 {name=X3}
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
T {CI_I pair} -100 140 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 240 0 0 {name=CIP model=cap_mim_m3_1 W=10.8 L=10.8 MF=10 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {devices/lab_pin.sym} 0 210 0 0 {name=l39 lab=sip}
C {devices/lab_pin.sym} 0 270 0 0 {name=l40 lab=oip}
T {CI_I, 2.5 pF per side} 40 180 0 0 0.2 0.2 {}
T {mult = MF, because the kit draws MIM mismatch by mult and ignores MF} 40 195 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 240 0 0 {name=CIN model=cap_mim_m3_1 W=10.8 L=10.8 MF=10 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {devices/lab_pin.sym} 340 210 0 0 {name=l41 lab=sin}
C {devices/lab_pin.sym} 340 270 0 0 {name=l42 lab=oin}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 240 0 0 {name=MISP L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 210 0 1 {name=l43 lab=sump}
C {devices/lab_pin.sym} 660 240 0 0 {name=l44 lab=si}
C {devices/lab_pin.sym} 700 270 0 1 {name=l45 lab=sip}
C {devices/lab_pin.sym} 700 240 0 1 {name=l46 lab=vss}
T {Ron x CI under 0.5 ns at ss_cold} 720 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 240 0 0 {name=MISN L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 210 0 1 {name=l47 lab=sumn}
C {devices/lab_pin.sym} 1000 240 0 0 {name=l48 lab=si}
C {devices/lab_pin.sym} 1040 270 0 1 {name=l49 lab=sin}
C {devices/lab_pin.sym} 1040 240 0 1 {name=l50 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 240 0 0 {name=MIOPN L=0.15 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 210 0 1 {name=l51 lab=oip}
C {devices/lab_pin.sym} 1340 240 0 0 {name=l52 lab=oi}
C {devices/lab_pin.sym} 1380 270 0 1 {name=l53 lab=outp}
C {devices/lab_pin.sym} 1380 240 0 1 {name=l54 lab=vss}
T {LVT gate for 0.5 to 1.3 V} 1400 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 240 0 0 {name=MIOPP L=0.35 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l55 lab=oip}
C {devices/lab_pin.sym} 1680 240 0 0 {name=l56 lab=oib}
C {devices/lab_pin.sym} 1720 210 0 1 {name=l57 lab=outp}
C {devices/lab_pin.sym} 1720 240 0 1 {name=l58 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 440 0 0 {name=MIONN L=0.15 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 410 0 1 {name=l59 lab=oin}
C {devices/lab_pin.sym} -20 440 0 0 {name=l60 lab=oi}
C {devices/lab_pin.sym} 20 470 0 1 {name=l61 lab=outn}
C {devices/lab_pin.sym} 20 440 0 1 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 440 0 0 {name=MIONP L=0.35 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 470 0 1 {name=l63 lab=oin}
C {devices/lab_pin.sym} 320 440 0 0 {name=l64 lab=oib}
C {devices/lab_pin.sym} 360 410 0 1 {name=l65 lab=outn}
C {devices/lab_pin.sym} 360 440 0 1 {name=l66 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 440 0 0 {name=MIRP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 410 0 1 {name=l67 lab=sip}
C {devices/lab_pin.sym} 660 440 0 0 {name=l68 lab=ri}
C {devices/lab_pin.sym} 700 470 0 1 {name=l69 lab=vcmi}
C {devices/lab_pin.sym} 700 440 0 1 {name=l70 lab=vss}
T {reset to VCMI, whole phase 2} 720 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 440 0 0 {name=MIRN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 410 0 1 {name=l71 lab=sin}
C {devices/lab_pin.sym} 1000 440 0 0 {name=l72 lab=ri}
C {devices/lab_pin.sym} 1040 470 0 1 {name=l73 lab=vcmi}
C {devices/lab_pin.sym} 1040 440 0 1 {name=l74 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 440 0 0 {name=MIVPN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 410 0 1 {name=l75 lab=oip}
C {devices/lab_pin.sym} 1340 440 0 0 {name=l76 lab=ri}
C {devices/lab_pin.sym} 1380 470 0 1 {name=l77 lab=vcm}
C {devices/lab_pin.sym} 1380 440 0 1 {name=l78 lab=vss}
T {reset to VCM} 1400 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 440 0 0 {name=MIVPP L=0.35 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 470 0 1 {name=l79 lab=oip}
C {devices/lab_pin.sym} 1680 440 0 0 {name=l80 lab=rib}
C {devices/lab_pin.sym} 1720 410 0 1 {name=l81 lab=vcm}
C {devices/lab_pin.sym} 1720 440 0 1 {name=l82 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 640 0 0 {name=MIVNN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l83 lab=oin}
C {devices/lab_pin.sym} -20 640 0 0 {name=l84 lab=ri}
C {devices/lab_pin.sym} 20 670 0 1 {name=l85 lab=vcm}
C {devices/lab_pin.sym} 20 640 0 1 {name=l86 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 640 0 0 {name=MIVNP L=0.35 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 670 0 1 {name=l87 lab=oin}
C {devices/lab_pin.sym} 320 640 0 0 {name=l88 lab=rib}
C {devices/lab_pin.sym} 360 610 0 1 {name=l89 lab=vcm}
C {devices/lab_pin.sym} 360 640 0 1 {name=l90 lab=vdd}
T {CI_Q pair} -100 740 0 0 0.4 0.4 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 840 0 0 {name=CQP model=cap_mim_m3_1 W=10.8 L=10.8 MF=10 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {devices/lab_pin.sym} 0 810 0 0 {name=l95 lab=sqp}
C {devices/lab_pin.sym} 0 870 0 0 {name=l96 lab=oqp}
T {CI_Q, 2.5 pF per side} 40 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 840 0 0 {name=CQN model=cap_mim_m3_1 W=10.8 L=10.8 MF=10 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {devices/lab_pin.sym} 340 810 0 0 {name=l97 lab=sqn}
C {devices/lab_pin.sym} 340 870 0 0 {name=l98 lab=oqn}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 840 0 0 {name=MQSP L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 810 0 1 {name=l99 lab=sump}
C {devices/lab_pin.sym} 660 840 0 0 {name=l100 lab=sq}
C {devices/lab_pin.sym} 700 870 0 1 {name=l101 lab=sqp}
C {devices/lab_pin.sym} 700 840 0 1 {name=l102 lab=vss}
T {Ron x CI under 0.5 ns at ss_cold} 720 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 840 0 0 {name=MQSN L=0.15 W=10 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 810 0 1 {name=l103 lab=sumn}
C {devices/lab_pin.sym} 1000 840 0 0 {name=l104 lab=sq}
C {devices/lab_pin.sym} 1040 870 0 1 {name=l105 lab=sqn}
C {devices/lab_pin.sym} 1040 840 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 840 0 0 {name=MQOPN L=0.15 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 810 0 1 {name=l107 lab=oqp}
C {devices/lab_pin.sym} 1340 840 0 0 {name=l108 lab=oq}
C {devices/lab_pin.sym} 1380 870 0 1 {name=l109 lab=outp}
C {devices/lab_pin.sym} 1380 840 0 1 {name=l110 lab=vss}
T {LVT gate for 0.5 to 1.3 V} 1400 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 840 0 0 {name=MQOPP L=0.35 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 870 0 1 {name=l111 lab=oqp}
C {devices/lab_pin.sym} 1680 840 0 0 {name=l112 lab=oqb}
C {devices/lab_pin.sym} 1720 810 0 1 {name=l113 lab=outp}
C {devices/lab_pin.sym} 1720 840 0 1 {name=l114 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1040 0 0 {name=MQONN L=0.15 W=24 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1010 0 1 {name=l115 lab=oqn}
C {devices/lab_pin.sym} -20 1040 0 0 {name=l116 lab=oq}
C {devices/lab_pin.sym} 20 1070 0 1 {name=l117 lab=outn}
C {devices/lab_pin.sym} 20 1040 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 1040 0 0 {name=MQONP L=0.35 W=100 nf=10 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 1070 0 1 {name=l119 lab=oqn}
C {devices/lab_pin.sym} 320 1040 0 0 {name=l120 lab=oqb}
C {devices/lab_pin.sym} 360 1010 0 1 {name=l121 lab=outn}
C {devices/lab_pin.sym} 360 1040 0 1 {name=l122 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 1040 0 0 {name=MQRP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 1010 0 1 {name=l123 lab=sqp}
C {devices/lab_pin.sym} 660 1040 0 0 {name=l124 lab=rq}
C {devices/lab_pin.sym} 700 1070 0 1 {name=l125 lab=vcmi}
C {devices/lab_pin.sym} 700 1040 0 1 {name=l126 lab=vss}
T {reset to VCMI, whole phase 2} 720 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 1040 0 0 {name=MQRN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 1010 0 1 {name=l127 lab=sqn}
C {devices/lab_pin.sym} 1000 1040 0 0 {name=l128 lab=rq}
C {devices/lab_pin.sym} 1040 1070 0 1 {name=l129 lab=vcmi}
C {devices/lab_pin.sym} 1040 1040 0 1 {name=l130 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 1040 0 0 {name=MQVPN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 1010 0 1 {name=l131 lab=oqp}
C {devices/lab_pin.sym} 1340 1040 0 0 {name=l132 lab=rq}
C {devices/lab_pin.sym} 1380 1070 0 1 {name=l133 lab=vcm}
C {devices/lab_pin.sym} 1380 1040 0 1 {name=l134 lab=vss}
T {reset to VCM} 1400 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1040 0 0 {name=MQVPP L=0.35 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1070 0 1 {name=l135 lab=oqp}
C {devices/lab_pin.sym} 1680 1040 0 0 {name=l136 lab=rqb}
C {devices/lab_pin.sym} 1720 1010 0 1 {name=l137 lab=vcm}
C {devices/lab_pin.sym} 1720 1040 0 1 {name=l138 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1240 0 0 {name=MQVNN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1210 0 1 {name=l139 lab=oqn}
C {devices/lab_pin.sym} -20 1240 0 0 {name=l140 lab=rq}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l141 lab=vcm}
C {devices/lab_pin.sym} 20 1240 0 1 {name=l142 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 1240 0 0 {name=MQVNP L=0.35 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 1270 0 1 {name=l143 lab=oqn}
C {devices/lab_pin.sym} 320 1240 0 0 {name=l144 lab=rqb}
C {devices/lab_pin.sym} 360 1210 0 1 {name=l145 lab=vcm}
C {devices/lab_pin.sym} 360 1240 0 1 {name=l146 lab=vdd}
T {Summing-node reset} -100 1340 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1440 0 0 {name=M5P L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l151 lab=sump}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l152 lab=rs}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l153 lab=vcmi}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l154 lab=vss}
T {own switch per side} 40 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 1440 0 0 {name=M5N L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 1410 0 1 {name=l155 lab=sumn}
C {devices/lab_pin.sym} 320 1440 0 0 {name=l156 lab=rs}
C {devices/lab_pin.sym} 360 1470 0 1 {name=l157 lab=vcmi}
C {devices/lab_pin.sym} 360 1440 0 1 {name=l158 lab=vss}
C {devices/iopin.sym} -400 -120 0 0 {name=p1 lab=sump}
C {devices/iopin.sym} -400 -100 0 0 {name=p2 lab=sumn}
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
