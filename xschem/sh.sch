v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sh.sch -- sample-and-hold with polarity swap} 0 -400 0 0 0.4 0.4 {}
C {sh_gate.sym} 200 0 0 0 {name=xgate_straight}
C {devices/lab_pin.sym} 50 0 0 0 {name=l1 lab=p1}
C {devices/lab_pin.sym} 50 20 0 0 {name=l2 lab=swapb}
C {devices/lab_pin.sym} 350 0 0 0 {name=l3 lab=straight}
C {devices/lab_pin.sym} 350 20 0 0 {name=l4 lab=straight_b}
C {devices/lab_pin.sym} 350 40 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 350 60 0 0 {name=l6 lab=vss}
T {straight pair on p1 and not swap} 70 -50 0 0 0.2 0.2 {}
C {sh_gate.sym} 200 200 0 0 {name=xgate_cross}
C {devices/lab_pin.sym} 50 200 0 0 {name=l7 lab=p1}
C {devices/lab_pin.sym} 50 220 0 0 {name=l8 lab=swap}
C {devices/lab_pin.sym} 350 200 0 0 {name=l9 lab=cross}
C {devices/lab_pin.sym} 350 220 0 0 {name=l10 lab=cross_b}
C {devices/lab_pin.sym} 350 240 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 350 260 0 0 {name=l12 lab=vss}
T {crossed pair on p1 and swap} 70 150 0 0 0.2 0.2 {}
C {sh_tgate.sym} 700 0 0 0 {name=xstraight_p}
C {devices/lab_pin.sym} 850 0 0 0 {name=l13 lab=inp}
C {devices/lab_pin.sym} 850 20 0 0 {name=l14 lab=sample_p}
C {devices/lab_pin.sym} 550 0 0 0 {name=l15 lab=straight}
C {devices/lab_pin.sym} 550 20 0 0 {name=l16 lab=straight_b}
C {devices/lab_pin.sym} 850 40 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 850 60 0 0 {name=l18 lab=vss}
T {sampling switches, straight} 570 -50 0 0 0.2 0.2 {}
C {sh_tgate.sym} 700 200 0 0 {name=xstraight_n}
C {devices/lab_pin.sym} 850 200 0 0 {name=l19 lab=inn}
C {devices/lab_pin.sym} 850 220 0 0 {name=l20 lab=sample_n}
C {devices/lab_pin.sym} 550 200 0 0 {name=l21 lab=straight}
C {devices/lab_pin.sym} 550 220 0 0 {name=l22 lab=straight_b}
C {devices/lab_pin.sym} 850 240 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 850 260 0 0 {name=l24 lab=vss}
C {sh_tgate.sym} 700 400 0 0 {name=xcross_p}
C {devices/lab_pin.sym} 850 400 0 0 {name=l25 lab=inn}
C {devices/lab_pin.sym} 850 420 0 0 {name=l26 lab=sample_p}
C {devices/lab_pin.sym} 550 400 0 0 {name=l27 lab=cross}
C {devices/lab_pin.sym} 550 420 0 0 {name=l28 lab=cross_b}
C {devices/lab_pin.sym} 850 440 0 0 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 850 460 0 0 {name=l30 lab=vss}
T {sampling switches, crossed} 570 350 0 0 0.2 0.2 {}
C {sh_tgate.sym} 700 600 0 0 {name=xcross_n}
C {devices/lab_pin.sym} 850 600 0 0 {name=l31 lab=inp}
C {devices/lab_pin.sym} 850 620 0 0 {name=l32 lab=sample_n}
C {devices/lab_pin.sym} 550 600 0 0 {name=l33 lab=cross}
C {devices/lab_pin.sym} 550 620 0 0 {name=l34 lab=cross_b}
C {devices/lab_pin.sym} 850 640 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 850 660 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=Cs_p model=cap_mim_m3_1 W=11.03 L=11.03 MF=2 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l37 lab=top_p}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l38 lab=sample_p}
T {Cs, two 0.25 pF units} 1230 -10 0 0 0.2 0.2 {}
T {mult = MF, because the kit draws MIM mismatch by mult and ignores MF} 1230 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=Cs_n model=cap_mim_m3_1 W=11.03 L=11.03 MF=2 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l39 lab=top_n}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l40 lab=sample_n}
C {sh_nswitch.sym} 1600 0 0 0 {name=xbottom_p}
C {devices/lab_pin.sym} 1750 0 0 0 {name=l41 lab=top_p}
C {devices/lab_pin.sym} 1750 20 0 0 {name=l42 lab=vcmi}
C {devices/lab_pin.sym} 1450 0 0 0 {name=l43 lab=p1e}
C {devices/lab_pin.sym} 1750 40 0 0 {name=l44 lab=vss}
T {bottom plate, opens first on p1e} 1470 -50 0 0 0.2 0.2 {}
C {sh_nswitch.sym} 1600 200 0 0 {name=xbottom_n}
C {devices/lab_pin.sym} 1750 200 0 0 {name=l45 lab=top_n}
C {devices/lab_pin.sym} 1750 220 0 0 {name=l46 lab=vcmi}
C {devices/lab_pin.sym} 1450 200 0 0 {name=l47 lab=p1e}
C {devices/lab_pin.sym} 1750 240 0 0 {name=l48 lab=vss}
C {sh_tgate.sym} 2000 0 0 0 {name=xhold_p}
C {devices/lab_pin.sym} 2150 0 0 0 {name=l49 lab=sample_p}
C {devices/lab_pin.sym} 2150 20 0 0 {name=l50 lab=vcm}
C {devices/lab_pin.sym} 1850 0 0 0 {name=l51 lab=p2}
C {devices/lab_pin.sym} 1850 20 0 0 {name=l52 lab=p2b}
C {devices/lab_pin.sym} 2150 40 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 2150 60 0 0 {name=l54 lab=vss}
T {sampling plates to VCM in phase 2} 1870 -50 0 0 0.2 0.2 {}
C {sh_tgate.sym} 2000 200 0 0 {name=xhold_n}
C {devices/lab_pin.sym} 2150 200 0 0 {name=l55 lab=sample_n}
C {devices/lab_pin.sym} 2150 220 0 0 {name=l56 lab=vcm}
C {devices/lab_pin.sym} 1850 200 0 0 {name=l57 lab=p2}
C {devices/lab_pin.sym} 1850 220 0 0 {name=l58 lab=p2b}
C {devices/lab_pin.sym} 2150 240 0 0 {name=l59 lab=vdd}
C {devices/lab_pin.sym} 2150 260 0 0 {name=l60 lab=vss}
C {sh_nswitch.sym} 2000 400 0 0 {name=xtransfer_p}
C {devices/lab_pin.sym} 2150 400 0 0 {name=l61 lab=top_p}
C {devices/lab_pin.sym} 2150 420 0 0 {name=l62 lab=sump}
C {devices/lab_pin.sym} 1850 400 0 0 {name=l63 lab=p2}
C {devices/lab_pin.sym} 2150 440 0 0 {name=l64 lab=vss}
T {charge transfer into int1} 1870 350 0 0 0.2 0.2 {}
C {sh_nswitch.sym} 2000 600 0 0 {name=xtransfer_n}
C {devices/lab_pin.sym} 2150 600 0 0 {name=l65 lab=top_n}
C {devices/lab_pin.sym} 2150 620 0 0 {name=l66 lab=sumn}
C {devices/lab_pin.sym} 1850 600 0 0 {name=l67 lab=p2}
C {devices/lab_pin.sym} 2150 640 0 0 {name=l68 lab=vss}
C {devices/capa.sym} 2400 0 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2400 -30 0 0 {name=l69 lab=sample_p}
C {devices/lab_pin.sym} 2400 30 0 0 {name=l70 lab=vss}
T {wire load estimate} 2430 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 200 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2400 170 0 0 {name=l71 lab=sample_n}
C {devices/lab_pin.sym} 2400 230 0 0 {name=l72 lab=vss}
T {wire load estimate} 2430 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 400 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2400 370 0 0 {name=l73 lab=top_p}
C {devices/lab_pin.sym} 2400 430 0 0 {name=l74 lab=vss}
T {wire load estimate} 2430 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 2400 600 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2400 570 0 0 {name=l75 lab=top_n}
C {devices/lab_pin.sym} 2400 630 0 0 {name=l76 lab=vss}
T {wire load estimate} 2430 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 0 0 0 {name=Cw5 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2700 -30 0 0 {name=l77 lab=straight}
C {devices/lab_pin.sym} 2700 30 0 0 {name=l78 lab=vss}
T {wire load estimate} 2730 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 200 0 0 {name=Cw6 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2700 170 0 0 {name=l79 lab=straight_b}
C {devices/lab_pin.sym} 2700 230 0 0 {name=l80 lab=vss}
T {wire load estimate} 2730 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 400 0 0 {name=Cw7 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2700 370 0 0 {name=l81 lab=cross}
C {devices/lab_pin.sym} 2700 430 0 0 {name=l82 lab=vss}
T {wire load estimate} 2730 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 2700 600 0 0 {name=Cw8 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2700 570 0 0 {name=l83 lab=cross_b}
C {devices/lab_pin.sym} 2700 630 0 0 {name=l84 lab=vss}
T {wire load estimate} 2730 590 0 0 0.2 0.2 {}
C {devices/iopin.sym} 3100 -200 0 0 {name=p1 lab=inp}
C {devices/iopin.sym} 3100 -180 0 0 {name=p2 lab=inn}
C {devices/iopin.sym} 3100 -160 0 0 {name=p3 lab=sump}
C {devices/iopin.sym} 3100 -140 0 0 {name=p4 lab=sumn}
C {devices/ipin.sym} 3100 -120 0 0 {name=p5 lab=p1}
C {devices/ipin.sym} 3100 -100 0 0 {name=p6 lab=p1b}
C {devices/ipin.sym} 3100 -80 0 0 {name=p7 lab=p1e}
C {devices/ipin.sym} 3100 -60 0 0 {name=p8 lab=p1eb}
C {devices/ipin.sym} 3100 -40 0 0 {name=p9 lab=p2}
C {devices/ipin.sym} 3100 -20 0 0 {name=p10 lab=p2b}
C {devices/ipin.sym} 3100 0 0 0 {name=p11 lab=swap}
C {devices/ipin.sym} 3100 20 0 0 {name=p12 lab=swapb}
C {devices/iopin.sym} 3100 40 0 0 {name=p13 lab=vcm}
C {devices/iopin.sym} 3100 60 0 0 {name=p14 lab=vcmi}
C {devices/iopin.sym} 3100 80 0 0 {name=p15 lab=vdd}
C {devices/iopin.sym} 3100 100 0 0 {name=p16 lab=vss}
