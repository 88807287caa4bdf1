v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {int_ota2.sch -- two-stage class-AB fully differential OTA} 0 -160 0 0 0.5 0.5 {}
T {Input pair and tail} -100 -60 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 40 0 0 {name=M1 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 70 0 1 {name=l1 lab=fp}
C {devices/lab_pin.sym} -20 40 0 0 {name=l2 lab=inp}
C {devices/lab_pin.sym} 20 10 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 40 0 1 {name=l4 lab=tail}
T {LVT pair, weak inversion for gm} 40 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 40 0 0 {name=M2 L=0.5 W=20 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 70 0 1 {name=l5 lab=fn}
C {devices/lab_pin.sym} 320 40 0 0 {name=l6 lab=inn}
C {devices/lab_pin.sym} 360 10 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 360 40 0 1 {name=l8 lab=tail}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 40 0 0 {name=M3 L=1 W=63 nf=7 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 70 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 660 40 0 0 {name=l10 lab=vbp}
C {devices/lab_pin.sym} 700 10 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 700 40 0 1 {name=l12 lab=vdd}
T {tail, 30 uA} 720 -20 0 0 0.2 0.2 {}
T {Folding sinks and cascodes} -100 140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M4 L=1 W=19.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 1 {name=l13 lab=fp}
C {devices/lab_pin.sym} -20 240 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 20 270 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 20 240 0 1 {name=l16 lab=vss}
T {sink, tail half plus branch} 40 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 240 0 0 {name=M5 L=1 W=19.5 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 210 0 1 {name=l17 lab=fn}
C {devices/lab_pin.sym} 320 240 0 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 360 270 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 360 240 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 680 240 0 0 {name=M6 L=0.5 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 210 0 1 {name=l21 lab=np}
C {devices/lab_pin.sym} 660 240 0 0 {name=l22 lab=vbnc}
C {devices/lab_pin.sym} 700 270 0 1 {name=l23 lab=fp}
C {devices/lab_pin.sym} 700 240 0 1 {name=l24 lab=vss}
T {NMOS cascode} 720 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 240 0 0 {name=M7 L=0.5 W=6 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 210 0 1 {name=l25 lab=nn}
C {devices/lab_pin.sym} 1000 240 0 0 {name=l26 lab=vbnc}
C {devices/lab_pin.sym} 1040 270 0 1 {name=l27 lab=fn}
C {devices/lab_pin.sym} 1040 240 0 1 {name=l28 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 240 0 0 {name=M8 L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 270 0 1 {name=l29 lab=pp}
C {devices/lab_pin.sym} 1340 240 0 0 {name=l30 lab=vbpc}
C {devices/lab_pin.sym} 1380 210 0 1 {name=l31 lab=tp}
C {devices/lab_pin.sym} 1380 240 0 1 {name=l32 lab=vdd}
T {PMOS cascode} 1400 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 240 0 0 {name=M9 L=0.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l33 lab=pn}
C {devices/lab_pin.sym} 1680 240 0 0 {name=l34 lab=vbpc}
C {devices/lab_pin.sym} 1720 210 0 1 {name=l35 lab=tn}
C {devices/lab_pin.sym} 1720 240 0 1 {name=l36 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 440 0 0 {name=M10 L=1 W=11.25 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 470 0 1 {name=l37 lab=tp}
C {devices/lab_pin.sym} -20 440 0 0 {name=l38 lab=vbp}
C {devices/lab_pin.sym} 20 410 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 20 440 0 1 {name=l40 lab=vdd}
T {fixed share of top source} 40 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 440 0 0 {name=M11 L=1 W=11.25 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 470 0 1 {name=l41 lab=tn}
C {devices/lab_pin.sym} 320 440 0 0 {name=l42 lab=vbp}
C {devices/lab_pin.sym} 360 410 0 1 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 360 440 0 1 {name=l44 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 440 0 0 {name=M12 L=1 W=9 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 470 0 1 {name=l45 lab=tp}
C {devices/lab_pin.sym} 660 440 0 0 {name=l46 lab=vcmp}
C {devices/lab_pin.sym} 700 410 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 700 440 0 1 {name=l48 lab=vdd}
T {CMFB share of top source} 720 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 440 0 0 {name=M13 L=1 W=9 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 470 0 1 {name=l49 lab=tn}
C {devices/lab_pin.sym} 1000 440 0 0 {name=l50 lab=vcmp}
C {devices/lab_pin.sym} 1040 410 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1040 440 0 1 {name=l52 lab=vdd}
T {Floating class-AB control} -100 540 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 640 0 0 {name=M14 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 610 0 1 {name=l53 lab=pp}
C {devices/lab_pin.sym} -20 640 0 0 {name=l54 lab=vfn}
C {devices/lab_pin.sym} 20 670 0 1 {name=l55 lab=np}
C {devices/lab_pin.sym} 20 640 0 1 {name=l56 lab=vss}
T {floating NMOS} 40 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 340 640 0 0 {name=M15 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 610 0 1 {name=l57 lab=pn}
C {devices/lab_pin.sym} 320 640 0 0 {name=l58 lab=vfn}
C {devices/lab_pin.sym} 360 670 0 1 {name=l59 lab=nn}
C {devices/lab_pin.sym} 360 640 0 1 {name=l60 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 640 0 0 {name=M16 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 670 0 1 {name=l61 lab=np}
C {devices/lab_pin.sym} 660 640 0 0 {name=l62 lab=vfp}
C {devices/lab_pin.sym} 700 610 0 1 {name=l63 lab=pp}
C {devices/lab_pin.sym} 700 640 0 1 {name=l64 lab=pp}
T {floating PMOS, own well} 720 580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 640 0 0 {name=M17 L=0.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 670 0 1 {name=l65 lab=nn}
C {devices/lab_pin.sym} 1000 640 0 0 {name=l66 lab=vfp}
C {devices/lab_pin.sym} 1040 610 0 1 {name=l67 lab=pn}
C {devices/lab_pin.sym} 1040 640 0 1 {name=l68 lab=pn}
T {Output stage} -100 740 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 0 840 0 0 {name=M18 L=0.5 W=17.5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 20 870 0 1 {name=l69 lab=outp}
C {devices/lab_pin.sym} -20 840 0 0 {name=l70 lab=pp}
C {devices/lab_pin.sym} 20 810 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 20 840 0 1 {name=l72 lab=vdd}
T {output PMOS, 18 uA quiescent} 40 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 840 0 0 {name=M19 L=0.5 W=17.5 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 870 0 1 {name=l73 lab=outn}
C {devices/lab_pin.sym} 320 840 0 0 {name=l74 lab=pn}
C {devices/lab_pin.sym} 360 810 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 360 840 0 1 {name=l76 lab=vdd}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 840 0 0 {name=M20 L=0.5 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 810 0 1 {name=l77 lab=outp}
C {devices/lab_pin.sym} 660 840 0 0 {name=l78 lab=np}
C {devices/lab_pin.sym} 700 870 0 1 {name=l79 lab=vss}
C {devices/lab_pin.sym} 700 840 0 1 {name=l80 lab=vss}
T {output NMOS} 720 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1020 840 0 0 {name=M21 L=0.5 W=3.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 810 0 1 {name=l81 lab=outn}
C {devices/lab_pin.sym} 1000 840 0 0 {name=l82 lab=nn}
C {devices/lab_pin.sym} 1040 870 0 1 {name=l83 lab=vss}
C {devices/lab_pin.sym} 1040 840 0 1 {name=l84 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 840 0 0 {name=C1 model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 810 0 0 {name=l85 lab=outp}
C {devices/lab_pin.sym} 1360 870 0 0 {name=l86 lab=fp}
T {cascode compensation, NMOS side} 1400 780 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 840 0 0 {name=C2 model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1700 810 0 0 {name=l87 lab=outn}
C {devices/lab_pin.sym} 1700 870 0 0 {name=l88 lab=fn}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1040 0 0 {name=C3 model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 0 1010 0 0 {name=l89 lab=outp}
C {devices/lab_pin.sym} 0 1070 0 0 {name=l90 lab=tp}
T {cascode compensation, PMOS side} 40 980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 1040 0 0 {name=C4 model=cap_mim_m3_1 W=12.1 L=12.1 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 1010 0 0 {name=l91 lab=outn}
C {devices/lab_pin.sym} 340 1070 0 0 {name=l92 lab=tn}
T {Bias} -100 1140 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1240 0 0 {name=M22 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1210 0 1 {name=l93 lab=xb}
C {devices/lab_pin.sym} -20 1240 0 0 {name=l94 lab=ibias}
C {devices/lab_pin.sym} 20 1270 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 20 1240 0 1 {name=l96 lab=vss}
T {IBIAS mirror input, 10 uA} 40 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 1240 0 0 {name=M39 L=0.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1210 0 1 {name=l97 lab=ibias}
C {devices/lab_pin.sym} 320 1240 0 0 {name=l98 lab=vbnc}
C {devices/lab_pin.sym} 360 1270 0 1 {name=l99 lab=xb}
C {devices/lab_pin.sym} 360 1240 0 1 {name=l100 lab=vss}
T {sets VDS as in the sinks} 380 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 680 1240 0 0 {name=M23 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 1210 0 1 {name=l101 lab=vbp}
C {devices/lab_pin.sym} 660 1240 0 0 {name=l102 lab=ibias}
C {devices/lab_pin.sym} 700 1270 0 1 {name=l103 lab=vss}
C {devices/lab_pin.sym} 700 1240 0 1 {name=l104 lab=vss}
T {PMOS bias branch} 720 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 1240 0 0 {name=M24 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 1270 0 1 {name=l105 lab=xp}
C {devices/lab_pin.sym} 1000 1240 0 0 {name=l106 lab=vbp}
C {devices/lab_pin.sym} 1040 1210 0 1 {name=l107 lab=vdd}
C {devices/lab_pin.sym} 1040 1240 0 1 {name=l108 lab=vdd}
T {PMOS mirror input} 1060 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 1240 0 0 {name=M40 L=0.5 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 1270 0 1 {name=l109 lab=vbp}
C {devices/lab_pin.sym} 1340 1240 0 0 {name=l110 lab=vbpc}
C {devices/lab_pin.sym} 1380 1210 0 1 {name=l111 lab=xp}
C {devices/lab_pin.sym} 1380 1240 0 1 {name=l112 lab=vdd}
T {sets VSD as in the top sources} 1400 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1700 1240 0 0 {name=M25 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1270 0 1 {name=l113 lab=vbnc}
C {devices/lab_pin.sym} 1680 1240 0 0 {name=l114 lab=vbp}
C {devices/lab_pin.sym} 1720 1210 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1720 1240 0 1 {name=l116 lab=vdd}
T {NMOS cascode bias} 1740 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1440 0 0 {name=M26 L=2 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1410 0 1 {name=l117 lab=vbnc}
C {devices/lab_pin.sym} -20 1440 0 0 {name=l118 lab=vbnc}
C {devices/lab_pin.sym} 20 1470 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 20 1440 0 1 {name=l120 lab=vss}
T {low W/L for sink headroom} 40 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 340 1440 0 0 {name=M27 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 360 1410 0 1 {name=l121 lab=vbpc}
C {devices/lab_pin.sym} 320 1440 0 0 {name=l122 lab=ibias}
C {devices/lab_pin.sym} 360 1470 0 1 {name=l123 lab=vss}
C {devices/lab_pin.sym} 360 1440 0 1 {name=l124 lab=vss}
T {PMOS cascode bias} 380 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 1440 0 0 {name=M28 L=1.5 W=3 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 1470 0 1 {name=l125 lab=vbpc}
C {devices/lab_pin.sym} 660 1440 0 0 {name=l126 lab=vbpc}
C {devices/lab_pin.sym} 700 1410 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 700 1440 0 1 {name=l128 lab=vdd}
T {low W/L for top headroom} 720 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1020 1440 0 0 {name=M29 L=1 W=24 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1040 1470 0 1 {name=l129 lab=vfn}
C {devices/lab_pin.sym} 1000 1440 0 0 {name=l130 lab=vbp}
C {devices/lab_pin.sym} 1040 1410 0 1 {name=l131 lab=vdd}
C {devices/lab_pin.sym} 1040 1440 0 1 {name=l132 lab=vdd}
T {floating NMOS bias} 1060 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 1440 0 0 {name=M30 L=0.5 W=6.4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 1410 0 1 {name=l133 lab=vfn}
C {devices/lab_pin.sym} 1340 1440 0 0 {name=l134 lab=vfn}
C {devices/lab_pin.sym} 1380 1470 0 1 {name=l135 lab=rn}
C {devices/lab_pin.sym} 1380 1440 0 1 {name=l136 lab=vss}
T {replica of floating NMOS} 1400 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1700 1440 0 0 {name=M31 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1720 1410 0 1 {name=l137 lab=rn}
C {devices/lab_pin.sym} 1680 1440 0 0 {name=l138 lab=rn}
C {devices/lab_pin.sym} 1720 1470 0 1 {name=l139 lab=vss}
C {devices/lab_pin.sym} 1720 1440 0 1 {name=l140 lab=vss}
T {replica of output NMOS} 1740 1380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1640 0 0 {name=M32 L=1 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1610 0 1 {name=l141 lab=vfp}
C {devices/lab_pin.sym} -20 1640 0 0 {name=l142 lab=ibias}
C {devices/lab_pin.sym} 20 1670 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 20 1640 0 1 {name=l144 lab=vss}
T {floating PMOS bias} 40 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 1640 0 0 {name=M33 L=0.5 W=9.6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 1670 0 1 {name=l145 lab=vfp}
C {devices/lab_pin.sym} 320 1640 0 0 {name=l146 lab=vfp}
C {devices/lab_pin.sym} 360 1610 0 1 {name=l147 lab=rp}
C {devices/lab_pin.sym} 360 1640 0 1 {name=l148 lab=rp}
T {replica of floating PMOS, own well} 380 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 1640 0 0 {name=M34 L=0.5 W=20 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 1670 0 1 {name=l149 lab=rp}
C {devices/lab_pin.sym} 660 1640 0 0 {name=l150 lab=rp}
C {devices/lab_pin.sym} 700 1610 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 700 1640 0 1 {name=l152 lab=vdd}
T {replica of output PMOS} 720 1580 0 0 0.2 0.2 {}
T {CMFB mirror} -100 1740 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1840 0 0 {name=M35 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 1810 0 1 {name=l153 lab=vcmp}
C {devices/lab_pin.sym} -20 1840 0 0 {name=l154 lab=cmc}
C {devices/lab_pin.sym} 20 1870 0 1 {name=l155 lab=vss}
C {devices/lab_pin.sym} 20 1840 0 1 {name=l156 lab=vss}
T {inverts the CM sense} 40 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 340 1840 0 0 {name=M36 L=1 W=12 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 360 1870 0 1 {name=l157 lab=vcmp}
C {devices/lab_pin.sym} 320 1840 0 0 {name=l158 lab=vcmp}
C {devices/lab_pin.sym} 360 1810 0 1 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 360 1840 0 1 {name=l160 lab=vdd}
T {mirror input of the CMFB share} 380 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 1840 0 0 {name=M37 L=1 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 1870 0 1 {name=l161 lab=cmref}
C {devices/lab_pin.sym} 660 1840 0 0 {name=l162 lab=vbp}
C {devices/lab_pin.sym} 700 1810 0 1 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 700 1840 0 1 {name=l164 lab=vdd}
T {CMFB reference level} 720 1780 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1020 1840 0 0 {name=M38 L=1 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1810 0 1 {name=l165 lab=cmref}
C {devices/lab_pin.sym} 1000 1840 0 0 {name=l166 lab=cmref}
C {devices/lab_pin.sym} 1040 1870 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 1040 1840 0 1 {name=l168 lab=vss}
T {copy of M35 at balance} 1060 1780 0 0 0.2 0.2 {}
C {devices/ipin.sym} -400 -120 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -400 -100 0 0 {name=p2 lab=inn}
C {devices/ipin.sym} -400 -80 0 0 {name=p3 lab=cmc}
C {devices/iopin.sym} -400 -60 0 0 {name=p4 lab=ibias}
C {devices/opin.sym} -400 -40 0 0 {name=p5 lab=outp}
C {devices/opin.sym} -400 -20 0 0 {name=p6 lab=outn}
C {devices/opin.sym} -400 0 0 0 {name=p7 lab=cmref}
C {devices/iopin.sym} -400 20 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p9 lab=vss}
