v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comp.sch -- StrongARM comparator with preset SR latch} 0 -260 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mtail L=0.15 W=4.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=latch}
C {devices/lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {tail, fast integration when latch rises} -60 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 320 0 0 0 {name=M1p L=0.3 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l5 lab=dp}
C {devices/lab_pin.sym} 300 0 0 0 {name=l6 lab=in1p}
C {devices/lab_pin.sym} 340 30 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {u1 pair, unit width W} 260 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 640 0 0 0 {name=M1n L=0.3 W=2.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l9 lab=dn}
C {devices/lab_pin.sym} 620 0 0 0 {name=l10 lab=in1n}
C {devices/lab_pin.sym} 660 30 0 0 {name=l11 lab=tail}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 lab=vss}
T {u1 pair, unit width W} 580 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=M2p L=0.3 W=2.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l13 lab=dp}
C {devices/lab_pin.sym} 940 0 0 0 {name=l14 lab=in2p}
C {devices/lab_pin.sym} 980 30 0 0 {name=l15 lab=tail}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=vss}
T {u2 pair, two units for weight 2} 900 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1280 0 0 0 {name=M2n L=0.3 W=2.0 nf=1 mult=2 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l17 lab=dn}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l18 lab=in2n}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l19 lab=tail}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l20 lab=vss}
T {u2 pair, two units for weight 2} 1220 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=Mfp L=0.15 W=2.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l21 lab=dp}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l22 lab=first}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l23 lab=tail}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l24 lab=vss}
T {preset, beats any input pair} 1540 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=Mfn L=0.15 W=2.0 nf=1 mult=4 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 -30 0 0 {name=l25 lab=dn}
C {devices/lab_pin.sym} 1900 0 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l27 lab=tail}
C {devices/lab_pin.sym} 1940 0 0 0 {name=l28 lab=vss}
T {dummy, matches preset load on dn} 1860 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2240 0 0 0 {name=M3p L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2260 -30 0 0 {name=l29 lab=op}
C {devices/lab_pin.sym} 2220 0 0 0 {name=l30 lab=on}
C {devices/lab_pin.sym} 2260 30 0 0 {name=l31 lab=dp}
C {devices/lab_pin.sym} 2260 0 0 0 {name=l32 lab=vss}
T {NMOS latch pair} 2180 50 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 240 0 0 {name=M3n L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 210 0 0 {name=l33 lab=on}
C {devices/lab_pin.sym} -20 240 0 0 {name=l34 lab=op}
C {devices/lab_pin.sym} 20 270 0 0 {name=l35 lab=dn}
C {devices/lab_pin.sym} 20 240 0 0 {name=l36 lab=vss}
T {NMOS latch pair} -60 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 320 240 0 0 {name=M4p L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 340 270 0 0 {name=l37 lab=op}
C {devices/lab_pin.sym} 300 240 0 0 {name=l38 lab=on}
C {devices/lab_pin.sym} 340 210 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 340 240 0 0 {name=l40 lab=vdd}
T {PMOS latch pair} 260 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 240 0 0 {name=M4n L=0.15 W=1.0 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 270 0 0 {name=l41 lab=on}
C {devices/lab_pin.sym} 620 240 0 0 {name=l42 lab=op}
C {devices/lab_pin.sym} 660 210 0 0 {name=l43 lab=vdd}
C {devices/lab_pin.sym} 660 240 0 0 {name=l44 lab=vdd}
T {PMOS latch pair} 580 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 960 240 0 0 {name=M5p L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 270 0 0 {name=l45 lab=op}
C {devices/lab_pin.sym} 940 240 0 0 {name=l46 lab=latch}
C {devices/lab_pin.sym} 980 210 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 980 240 0 0 {name=l48 lab=vdd}
T {output precharge} 900 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1280 240 0 0 {name=M5n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1300 270 0 0 {name=l49 lab=on}
C {devices/lab_pin.sym} 1260 240 0 0 {name=l50 lab=latch}
C {devices/lab_pin.sym} 1300 210 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 1300 240 0 0 {name=l52 lab=vdd}
T {output precharge} 1220 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 240 0 0 {name=M6p L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 270 0 0 {name=l53 lab=dp}
C {devices/lab_pin.sym} 1580 240 0 0 {name=l54 lab=latch}
C {devices/lab_pin.sym} 1620 210 0 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1620 240 0 0 {name=l56 lab=vdd}
T {inner node precharge} 1540 290 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1920 240 0 0 {name=M6n L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1940 270 0 0 {name=l57 lab=dn}
C {devices/lab_pin.sym} 1900 240 0 0 {name=l58 lab=latch}
C {devices/lab_pin.sym} 1940 210 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 1940 240 0 0 {name=l60 lab=vdd}
T {inner node precharge} 1860 290 0 0 0.15 0.15 {}
C {comp_sense.sym} 2240 240 0 0 {name=x5}
C {devices/lab_pin.sym} 2160 240 0 0 {name=l61 lab=op}
C {devices/lab_pin.sym} 2320 240 0 0 {name=l62 lab=set}
C {devices/lab_pin.sym} 2320 260 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 2320 280 0 0 {name=l64 lab=vss}
T {state-independent load on op} 2180 290 0 0 0.15 0.15 {}
C {comp_sense.sym} 0 480 0 0 {name=x6}
C {devices/lab_pin.sym} -80 480 0 0 {name=l65 lab=on}
C {devices/lab_pin.sym} 80 480 0 0 {name=l66 lab=clr}
C {devices/lab_pin.sym} 80 500 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 80 520 0 0 {name=l68 lab=vss}
T {state-independent load on on} -60 530 0 0 0.15 0.15 {}
C {comp_nor2.sym} 320 480 0 0 {name=x1}
C {devices/lab_pin.sym} 240 480 0 0 {name=l69 lab=clr}
C {devices/lab_pin.sym} 240 500 0 0 {name=l70 lab=qbi}
C {devices/lab_pin.sym} 400 480 0 0 {name=l71 lab=qi}
C {devices/lab_pin.sym} 400 500 0 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 400 520 0 0 {name=l73 lab=vss}
T {SR latch, set when op falls} 260 530 0 0 0.15 0.15 {}
C {comp_nor2.sym} 640 480 0 0 {name=x2}
C {devices/lab_pin.sym} 560 480 0 0 {name=l74 lab=set}
C {devices/lab_pin.sym} 560 500 0 0 {name=l75 lab=qi}
C {devices/lab_pin.sym} 720 480 0 0 {name=l76 lab=qbi}
C {devices/lab_pin.sym} 720 500 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 720 520 0 0 {name=l78 lab=vss}
T {SR latch, cleared when on falls} 580 530 0 0 0.15 0.15 {}
C {comp_inv.sym} 960 480 0 0 {name=x3}
C {devices/lab_pin.sym} 880 480 0 0 {name=l79 lab=qbi}
C {devices/lab_pin.sym} 1040 480 0 0 {name=l80 lab=q}
C {devices/lab_pin.sym} 1040 500 0 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1040 520 0 0 {name=l82 lab=vss}
T {drives DAC gates and bit bridge} 900 530 0 0 0.15 0.15 {}
C {comp_inv.sym} 1280 480 0 0 {name=x4}
C {devices/lab_pin.sym} 1200 480 0 0 {name=l83 lab=qi}
C {devices/lab_pin.sym} 1360 480 0 0 {name=l84 lab=qb}
C {devices/lab_pin.sym} 1360 500 0 0 {name=l85 lab=vdd}
C {devices/lab_pin.sym} 1360 520 0 0 {name=l86 lab=vss}
T {drives DAC gates, matches q load} 1220 530 0 0 0.15 0.15 {}
C {devices/capa.sym} 1600 480 0 0 {name=Cw1 m=1 value=4f}
C {devices/lab_pin.sym} 1600 450 0 0 {name=l87 lab=op}
C {devices/lab_pin.sym} 1600 510 0 0 {name=l88 lab=vss}
T {wire load estimate} 1540 530 0 0 0.15 0.15 {}
C {devices/capa.sym} 1920 480 0 0 {name=Cw2 m=1 value=4f}
C {devices/lab_pin.sym} 1920 450 0 0 {name=l89 lab=on}
C {devices/lab_pin.sym} 1920 510 0 0 {name=l90 lab=vss}
T {wire load estimate} 1860 530 0 0 0.15 0.15 {}
C {devices/capa.sym} 2240 480 0 0 {name=Cw3 m=1 value=3f}
C {devices/lab_pin.sym} 2240 450 0 0 {name=l91 lab=dp}
C {devices/lab_pin.sym} 2240 510 0 0 {name=l92 lab=vss}
T {wire load estimate} 2180 530 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 720 0 0 {name=Cw4 m=1 value=3f}
C {devices/lab_pin.sym} 0 690 0 0 {name=l93 lab=dn}
C {devices/lab_pin.sym} 0 750 0 0 {name=l94 lab=vss}
T {wire load estimate} -60 770 0 0 0.15 0.15 {}
C {devices/capa.sym} 320 720 0 0 {name=Cw5 m=1 value=20f}
C {devices/lab_pin.sym} 320 690 0 0 {name=l95 lab=q}
C {devices/lab_pin.sym} 320 750 0 0 {name=l96 lab=vss}
T {wire load estimate} 260 770 0 0 0.15 0.15 {}
C {devices/capa.sym} 640 720 0 0 {name=Cw6 m=1 value=20f}
C {devices/lab_pin.sym} 640 690 0 0 {name=l97 lab=qb}
C {devices/lab_pin.sym} 640 750 0 0 {name=l98 lab=vss}
T {wire load estimate} 580 770 0 0 0.15 0.15 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=in1p}
C {devices/ipin.sym} -300 -180 0 0 {name=p2 lab=in1n}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=in2p}
C {devices/ipin.sym} -300 -140 0 0 {name=p4 lab=in2n}
C {devices/ipin.sym} -300 -120 0 0 {name=p5 lab=latch}
C {devices/ipin.sym} -300 -100 0 0 {name=p6 lab=first}
C {devices/opin.sym} -300 -80 0 0 {name=p7 lab=q}
C {devices/opin.sym} -300 -60 0 0 {name=p8 lab=qb}
C {devices/iopin.sym} -300 -40 0 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -300 -20 0 0 {name=p10 lab=vss}
