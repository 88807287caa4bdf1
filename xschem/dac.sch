v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac.sch -- 1-bit reference-switching DAC} 0 -400 0 0 0.4 0.4 {}
C {dac_gate.sym} 200 0 0 0 {name=xgate_q}
C {devices/lab_pin.sym} 50 0 0 0 {name=l1 lab=p2}
C {devices/lab_pin.sym} 50 20 0 0 {name=l2 lab=q}
C {devices/lab_pin.sym} 350 0 0 0 {name=l3 lab=refn_n_on}
C {devices/lab_pin.sym} 350 20 0 0 {name=l4 lab=refp_p_onb}
C {devices/lab_pin.sym} 350 40 0 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 350 60 0 0 {name=l6 lab=vss}
T {q = 1: REFP on p, REFN on n} 70 -50 0 0 0.2 0.2 {}
C {dac_gate.sym} 200 200 0 0 {name=xgate_qb}
C {devices/lab_pin.sym} 50 200 0 0 {name=l7 lab=p2}
C {devices/lab_pin.sym} 50 220 0 0 {name=l8 lab=qb}
C {devices/lab_pin.sym} 350 200 0 0 {name=l9 lab=refn_p_on}
C {devices/lab_pin.sym} 350 220 0 0 {name=l10 lab=refp_n_onb}
C {devices/lab_pin.sym} 350 240 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 350 260 0 0 {name=l12 lab=vss}
T {q = 0: the reverse} 70 150 0 0 0.2 0.2 {}
C {dac_gate.sym} 200 400 0 0 {name=xgate_p1}
C {devices/lab_pin.sym} 50 400 0 0 {name=l13 lab=p1}
C {devices/lab_pin.sym} 50 420 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 350 400 0 0 {name=l15 lab=vcm_on}
C {devices/lab_pin.sym} 350 420 0 0 {name=l16 lab=vcm_onb}
C {devices/lab_pin.sym} 350 440 0 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 350 460 0 0 {name=l18 lab=vss}
T {p1 buffer for the VCM gates} 70 350 0 0 0.2 0.2 {}
C {dac_pswitch.sym} 700 0 0 0 {name=xrefp_p}
C {devices/lab_pin.sym} 850 0 0 0 {name=l19 lab=ref_p}
C {devices/lab_pin.sym} 850 20 0 0 {name=l20 lab=refp}
C {devices/lab_pin.sym} 550 0 0 0 {name=l21 lab=refp_p_onb}
C {devices/lab_pin.sym} 850 40 0 0 {name=l22 lab=vdd}
T {reference switches} 570 -50 0 0 0.2 0.2 {}
C {dac_nswitch.sym} 700 200 0 0 {name=xrefn_p}
C {devices/lab_pin.sym} 850 200 0 0 {name=l23 lab=ref_p}
C {devices/lab_pin.sym} 850 220 0 0 {name=l24 lab=refn}
C {devices/lab_pin.sym} 550 200 0 0 {name=l25 lab=refn_p_on}
C {devices/lab_pin.sym} 850 240 0 0 {name=l26 lab=vss}
C {dac_pswitch.sym} 700 400 0 0 {name=xrefp_n}
C {devices/lab_pin.sym} 850 400 0 0 {name=l27 lab=ref_n}
C {devices/lab_pin.sym} 850 420 0 0 {name=l28 lab=refp}
C {devices/lab_pin.sym} 550 400 0 0 {name=l29 lab=refp_n_onb}
C {devices/lab_pin.sym} 850 440 0 0 {name=l30 lab=vdd}
C {dac_nswitch.sym} 700 600 0 0 {name=xrefn_n}
C {devices/lab_pin.sym} 850 600 0 0 {name=l31 lab=ref_n}
C {devices/lab_pin.sym} 850 620 0 0 {name=l32 lab=refn}
C {devices/lab_pin.sym} 550 600 0 0 {name=l33 lab=refn_n_on}
C {devices/lab_pin.sym} 850 640 0 0 {name=l34 lab=vss}
C {dac_tgate.sym} 700 800 0 0 {name=xvcm_p}
C {devices/lab_pin.sym} 850 800 0 0 {name=l35 lab=ref_p}
C {devices/lab_pin.sym} 850 820 0 0 {name=l36 lab=vcm}
C {devices/lab_pin.sym} 550 800 0 0 {name=l37 lab=vcm_on}
C {devices/lab_pin.sym} 550 820 0 0 {name=l38 lab=vcm_onb}
C {devices/lab_pin.sym} 850 840 0 0 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 850 860 0 0 {name=l40 lab=vss}
T {reference plates to VCM in phase 1} 570 750 0 0 0.2 0.2 {}
C {dac_tgate.sym} 700 1000 0 0 {name=xvcm_n}
C {devices/lab_pin.sym} 850 1000 0 0 {name=l41 lab=ref_n}
C {devices/lab_pin.sym} 850 1020 0 0 {name=l42 lab=vcm}
C {devices/lab_pin.sym} 550 1000 0 0 {name=l43 lab=vcm_on}
C {devices/lab_pin.sym} 550 1020 0 0 {name=l44 lab=vcm_onb}
C {devices/lab_pin.sym} 850 1040 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 850 1060 0 0 {name=l46 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=Cd_p model=cap_mim_m3_1 W=11.03 L=11.03 MF=2 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {devices/lab_pin.sym} 1200 -30 0 0 {name=l47 lab=top_p}
C {devices/lab_pin.sym} 1200 30 0 0 {name=l48 lab=ref_p}
T {Cd, two 0.25 pF units as Cs} 1230 -10 0 0 0.2 0.2 {}
T {mult = MF, because the kit draws MIM mismatch by mult and ignores MF} 1230 5 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 200 0 0 {name=Cd_n model=cap_mim_m3_1 W=11.03 L=11.03 MF=2 spiceprefix=X
format="@spiceprefix@name @pinlist sky130_fd_pr__@model W=@W L=@L MF=@MF m=@MF mult=@MF"}
C {devices/lab_pin.sym} 1200 170 0 0 {name=l49 lab=top_n}
C {devices/lab_pin.sym} 1200 230 0 0 {name=l50 lab=ref_n}
C {dac_nswitch.sym} 1600 0 0 0 {name=xbottom_p}
C {devices/lab_pin.sym} 1750 0 0 0 {name=l51 lab=top_p}
C {devices/lab_pin.sym} 1750 20 0 0 {name=l52 lab=vcmi}
C {devices/lab_pin.sym} 1450 0 0 0 {name=l53 lab=p1}
C {devices/lab_pin.sym} 1750 40 0 0 {name=l54 lab=vss}
T {summing-side plates to VCMI} 1470 -50 0 0 0.2 0.2 {}
C {dac_nswitch.sym} 1600 200 0 0 {name=xbottom_n}
C {devices/lab_pin.sym} 1750 200 0 0 {name=l55 lab=top_n}
C {devices/lab_pin.sym} 1750 220 0 0 {name=l56 lab=vcmi}
C {devices/lab_pin.sym} 1450 200 0 0 {name=l57 lab=p1}
C {devices/lab_pin.sym} 1750 240 0 0 {name=l58 lab=vss}
C {dac_nswitch.sym} 1600 400 0 0 {name=xtransfer_p}
C {devices/lab_pin.sym} 1750 400 0 0 {name=l59 lab=top_p}
C {devices/lab_pin.sym} 1750 420 0 0 {name=l60 lab=sump}
C {devices/lab_pin.sym} 1450 400 0 0 {name=l61 lab=p2}
C {devices/lab_pin.sym} 1750 440 0 0 {name=l62 lab=vss}
T {charge transfer into int1} 1470 350 0 0 0.2 0.2 {}
C {dac_nswitch.sym} 1600 600 0 0 {name=xtransfer_n}
C {devices/lab_pin.sym} 1750 600 0 0 {name=l63 lab=top_n}
C {devices/lab_pin.sym} 1750 620 0 0 {name=l64 lab=sumn}
C {devices/lab_pin.sym} 1450 600 0 0 {name=l65 lab=p2}
C {devices/lab_pin.sym} 1750 640 0 0 {name=l66 lab=vss}
C {devices/capa.sym} 2000 0 0 0 {name=Cw1 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 -30 0 0 {name=l67 lab=ref_p}
C {devices/lab_pin.sym} 2000 30 0 0 {name=l68 lab=vss}
T {wire load estimate} 2030 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 200 0 0 {name=Cw2 m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 170 0 0 {name=l69 lab=ref_n}
C {devices/lab_pin.sym} 2000 230 0 0 {name=l70 lab=vss}
T {wire load estimate} 2030 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 400 0 0 {name=Cw3 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 370 0 0 {name=l71 lab=top_p}
C {devices/lab_pin.sym} 2000 430 0 0 {name=l72 lab=vss}
T {wire load estimate} 2030 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 2000 600 0 0 {name=Cw4 m=1 value=5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2000 570 0 0 {name=l73 lab=top_n}
C {devices/lab_pin.sym} 2000 630 0 0 {name=l74 lab=vss}
T {wire load estimate} 2030 590 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 0 0 0 {name=Cw5 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2300 -30 0 0 {name=l75 lab=refp_p_onb}
C {devices/lab_pin.sym} 2300 30 0 0 {name=l76 lab=vss}
T {wire load estimate} 2330 -10 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 200 0 0 {name=Cw6 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2300 170 0 0 {name=l77 lab=refp_n_onb}
C {devices/lab_pin.sym} 2300 230 0 0 {name=l78 lab=vss}
T {wire load estimate} 2330 190 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 400 0 0 {name=Cw7 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2300 370 0 0 {name=l79 lab=vcm_on}
C {devices/lab_pin.sym} 2300 430 0 0 {name=l80 lab=vss}
T {wire load estimate} 2330 390 0 0 0.2 0.2 {}
C {devices/capa.sym} 2300 600 0 0 {name=Cw8 m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2300 570 0 0 {name=l81 lab=vcm_onb}
C {devices/lab_pin.sym} 2300 630 0 0 {name=l82 lab=vss}
T {wire load estimate} 2330 590 0 0 0.2 0.2 {}
C {devices/iopin.sym} 2700 -200 0 0 {name=p1 lab=sump}
C {devices/iopin.sym} 2700 -180 0 0 {name=p2 lab=sumn}
C {devices/ipin.sym} 2700 -160 0 0 {name=p3 lab=q}
C {devices/ipin.sym} 2700 -140 0 0 {name=p4 lab=qb}
C {devices/ipin.sym} 2700 -120 0 0 {name=p5 lab=p1}
C {devices/ipin.sym} 2700 -100 0 0 {name=p6 lab=p2}
C {devices/iopin.sym} 2700 -80 0 0 {name=p7 lab=refp}
C {devices/iopin.sym} 2700 -60 0 0 {name=p8 lab=refn}
C {devices/iopin.sym} 2700 -40 0 0 {name=p9 lab=vcm}
C {devices/iopin.sym} 2700 -20 0 0 {name=p10 lab=vcmi}
C {devices/iopin.sym} 2700 0 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} 2700 20 0 0 {name=p12 lab=vss}
