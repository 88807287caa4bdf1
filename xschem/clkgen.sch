v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clkgen.sch -- non-overlapping clocks and control retiming} 0 -260 0 0 0.5 0.5 {}
C {clkgen_inv4.sym} 0 0 0 0 {name=xin1}
C {devices/lab_pin.sym} -80 0 0 0 {name=l1 lab=clk}
C {devices/lab_pin.sym} 80 0 0 0 {name=l2 lab=ckn}
C {devices/lab_pin.sym} 80 20 0 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 80 40 0 0 {name=l4 lab=vss}
T {input buffer, inverted clock for phase 2} -60 50 0 0 0.15 0.15 {}
C {clkgen_inv4.sym} 320 0 0 0 {name=xin2}
C {devices/lab_pin.sym} 240 0 0 0 {name=l5 lab=ckn}
C {devices/lab_pin.sym} 400 0 0 0 {name=l6 lab=ck}
C {devices/lab_pin.sym} 400 20 0 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 400 40 0 0 {name=l8 lab=vss}
T {true clock for phase 1} 260 50 0 0 0.15 0.15 {}
C {clkgen_nand2.sym} 640 0 0 0 {name=xs1}
C {devices/lab_pin.sym} 560 0 0 0 {name=l9 lab=ck}
C {devices/lab_pin.sym} 560 20 0 0 {name=l10 lab=g2}
C {devices/lab_pin.sym} 720 0 0 0 {name=l11 lab=s1}
C {devices/lab_pin.sym} 720 20 0 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 720 40 0 0 {name=l13 lab=vss}
T {phase 1 request, active low} 580 50 0 0 0.15 0.15 {}
C {clkgen_inv4.sym} 960 0 0 0 {name=xe1}
C {devices/lab_pin.sym} 880 0 0 0 {name=l14 lab=s1}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l15 lab=e1}
C {devices/lab_pin.sym} 1040 20 0 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 1040 40 0 0 {name=l17 lab=vss}
T {drives the p1eb stage} 900 50 0 0 0.15 0.15 {}
C {clkgen_inv4.sym} 1280 0 0 0 {name=xue}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l18 lab=e1}
C {devices/lab_pin.sym} 1360 0 0 0 {name=l19 lab=ue}
C {devices/lab_pin.sym} 1360 20 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 1360 40 0 0 {name=l21 lab=vss}
T {drives the p1e stage} 1220 50 0 0 0.15 0.15 {}
C {clkgen_inv16.sym} 1600 0 0 0 {name=xp1e}
C {devices/lab_pin.sym} 1520 0 0 0 {name=l22 lab=ue}
C {devices/lab_pin.sym} 1680 0 0 0 {name=l23 lab=p1e}
C {devices/lab_pin.sym} 1680 20 0 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1680 40 0 0 {name=l25 lab=vss}
T {p1e driver} 1540 50 0 0 0.15 0.15 {}
C {clkgen_inv16.sym} 1920 0 0 0 {name=xp1eb}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l26 lab=e1}
C {devices/lab_pin.sym} 2000 0 0 0 {name=l27 lab=p1eb}
C {devices/lab_pin.sym} 2000 20 0 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 2000 40 0 0 {name=l29 lab=vss}
T {p1eb driver} 1860 50 0 0 0.15 0.15 {}
C {clkgen_dly_lead.sym} 2240 0 0 0 {name=xlead}
C {devices/lab_pin.sym} 2160 0 0 0 {name=l30 lab=s1}
C {devices/lab_pin.sym} 2320 0 0 0 {name=l31 lab=s1d}
C {devices/lab_pin.sym} 2320 20 0 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 2320 40 0 0 {name=l33 lab=vss}
T {p1 falls after p1e} 2180 50 0 0 0.15 0.15 {}
C {clkgen_nand2.sym} 0 240 0 0 {name=xa1}
C {devices/lab_pin.sym} -80 240 0 0 {name=l34 lab=s1}
C {devices/lab_pin.sym} -80 260 0 0 {name=l35 lab=s1d}
C {devices/lab_pin.sym} 80 240 0 0 {name=l36 lab=a1}
C {devices/lab_pin.sym} 80 260 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 80 280 0 0 {name=l38 lab=vss}
T {p1 rises with p1e, falls late} -60 290 0 0 0.15 0.15 {}
C {clkgen_inv4.sym} 320 240 0 0 {name=xu1}
C {devices/lab_pin.sym} 240 240 0 0 {name=l39 lab=a1}
C {devices/lab_pin.sym} 400 240 0 0 {name=l40 lab=u1}
C {devices/lab_pin.sym} 400 260 0 0 {name=l41 lab=vdd}
C {devices/lab_pin.sym} 400 280 0 0 {name=l42 lab=vss}
T {drives the p1 stage} 260 290 0 0 0.15 0.15 {}
C {clkgen_inv16.sym} 640 240 0 0 {name=xp1}
C {devices/lab_pin.sym} 560 240 0 0 {name=l43 lab=u1}
C {devices/lab_pin.sym} 720 240 0 0 {name=l44 lab=p1}
C {devices/lab_pin.sym} 720 260 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 720 280 0 0 {name=l46 lab=vss}
T {p1 driver} 580 290 0 0 0.15 0.15 {}
C {clkgen_inv4.sym} 960 240 0 0 {name=xp1b}
C {devices/lab_pin.sym} 880 240 0 0 {name=l47 lab=a1}
C {devices/lab_pin.sym} 1040 240 0 0 {name=l48 lab=p1b}
C {devices/lab_pin.sym} 1040 260 0 0 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1040 280 0 0 {name=l50 lab=vss}
T {p1b driver, light load} 900 290 0 0 0.15 0.15 {}
C {clkgen_inv.sym} 1280 240 0 0 {name=xg1}
C {devices/lab_pin.sym} 1200 240 0 0 {name=l51 lab=p1}
C {devices/lab_pin.sym} 1360 240 0 0 {name=l52 lab=g1a}
C {devices/lab_pin.sym} 1360 260 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1360 280 0 0 {name=l54 lab=vss}
T {senses p1 at its pin} 1220 290 0 0 0.15 0.15 {}
C {clkgen_dly_gap.sym} 1600 240 0 0 {name=xgap1}
C {devices/lab_pin.sym} 1520 240 0 0 {name=l55 lab=g1a}
C {devices/lab_pin.sym} 1680 240 0 0 {name=l56 lab=g1t}
C {devices/lab_pin.sym} 1680 260 0 0 {name=l57 lab=g1}
C {devices/lab_pin.sym} 1680 280 0 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l59 lab=vss}
T {gap from p1 fall to p2 rise} 1540 290 0 0 0.15 0.15 {}
C {clkgen_nand2.sym} 1920 240 0 0 {name=xs2}
C {devices/lab_pin.sym} 1840 240 0 0 {name=l60 lab=ckn}
C {devices/lab_pin.sym} 1840 260 0 0 {name=l61 lab=g1}
C {devices/lab_pin.sym} 2000 240 0 0 {name=l62 lab=s2}
C {devices/lab_pin.sym} 2000 260 0 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 2000 280 0 0 {name=l64 lab=vss}
T {phase 2 request, active low} 1860 290 0 0 0.15 0.15 {}
C {clkgen_inv16.sym} 2240 240 0 0 {name=xe2}
C {devices/lab_pin.sym} 2160 240 0 0 {name=l65 lab=s2}
C {devices/lab_pin.sym} 2320 240 0 0 {name=l66 lab=e2}
C {devices/lab_pin.sym} 2320 260 0 0 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 2320 280 0 0 {name=l68 lab=vss}
T {drives the p2b stage} 2180 290 0 0 0.15 0.15 {}
C {clkgen_inv4.sym} 0 480 0 0 {name=xu2}
C {devices/lab_pin.sym} -80 480 0 0 {name=l69 lab=e2}
C {devices/lab_pin.sym} 80 480 0 0 {name=l70 lab=u2}
C {devices/lab_pin.sym} 80 500 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 80 520 0 0 {name=l72 lab=vss}
T {drives the p2 stage} -60 530 0 0 0.15 0.15 {}
C {clkgen_inv16.sym} 320 480 0 0 {name=xp2}
C {devices/lab_pin.sym} 240 480 0 0 {name=l73 lab=u2}
C {devices/lab_pin.sym} 400 480 0 0 {name=l74 lab=p2}
C {devices/lab_pin.sym} 400 500 0 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 400 520 0 0 {name=l76 lab=vss}
T {p2 driver} 260 530 0 0 0.15 0.15 {}
C {clkgen_inv64.sym} 640 480 0 0 {name=xp2b}
C {devices/lab_pin.sym} 560 480 0 0 {name=l77 lab=e2}
C {devices/lab_pin.sym} 720 480 0 0 {name=l78 lab=p2b}
C {devices/lab_pin.sym} 720 500 0 0 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 720 520 0 0 {name=l80 lab=vss}
T {p2b driver} 580 530 0 0 0.15 0.15 {}
C {clkgen_inv.sym} 960 480 0 0 {name=xg2}
C {devices/lab_pin.sym} 880 480 0 0 {name=l81 lab=p2}
C {devices/lab_pin.sym} 1040 480 0 0 {name=l82 lab=g2a}
C {devices/lab_pin.sym} 1040 500 0 0 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1040 520 0 0 {name=l84 lab=vss}
T {senses p2 at its pin} 900 530 0 0 0.15 0.15 {}
C {clkgen_dly_gap.sym} 1280 480 0 0 {name=xgap2}
C {devices/lab_pin.sym} 1200 480 0 0 {name=l85 lab=g2a}
C {devices/lab_pin.sym} 1360 480 0 0 {name=l86 lab=g2t}
C {devices/lab_pin.sym} 1360 500 0 0 {name=l87 lab=g2}
C {devices/lab_pin.sym} 1360 520 0 0 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 1360 540 0 0 {name=l89 lab=vss}
T {gap from p2 fall to p1 rise} 1220 530 0 0 0.15 0.15 {}
C {clkgen_inv4.sym} 1600 480 0 0 {name=xg2c}
C {devices/lab_pin.sym} 1520 480 0 0 {name=l90 lab=g2t}
C {devices/lab_pin.sym} 1680 480 0 0 {name=l91 lab=apply}
C {devices/lab_pin.sym} 1680 500 0 0 {name=l92 lab=vdd}
C {devices/lab_pin.sym} 1680 520 0 0 {name=l93 lab=vss}
T {flip-flop clock, rises inside the gap} 1540 530 0 0 0.15 0.15 {}
C {clkgen_inv.sym} 1920 480 0 0 {name=xg2cb}
C {devices/lab_pin.sym} 1840 480 0 0 {name=l94 lab=apply}
C {devices/lab_pin.sym} 2000 480 0 0 {name=l95 lab=applyb}
C {devices/lab_pin.sym} 2000 500 0 0 {name=l96 lab=vdd}
C {devices/lab_pin.sym} 2000 520 0 0 {name=l97 lab=vss}
T {flip-flop clock, inverted} 1860 530 0 0 0.15 0.15 {}
C {clkgen_nor2.sym} 2240 480 0 0 {name=xl1}
C {devices/lab_pin.sym} 2160 480 0 0 {name=l98 lab=ck}
C {devices/lab_pin.sym} 2160 500 0 0 {name=l99 lab=p1e}
C {devices/lab_pin.sym} 2320 480 0 0 {name=l100 lab=l1}
C {devices/lab_pin.sym} 2320 500 0 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 2320 520 0 0 {name=l102 lab=vss}
T {high from p1e fall to CLK rise} 2180 530 0 0 0.15 0.15 {}
C {clkgen_buf.sym} 0 720 0 0 {name=xl2}
C {devices/lab_pin.sym} -80 720 0 0 {name=l103 lab=l1}
C {devices/lab_pin.sym} 80 720 0 0 {name=l104 lab=latch}
C {devices/lab_pin.sym} 80 740 0 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 80 760 0 0 {name=l106 lab=vss}
T {comparator tail and precharge} -60 770 0 0 0.15 0.15 {}
C {clkgen_dff.sym} 320 720 0 0 {name=xapp_sel}
C {devices/lab_pin.sym} 240 720 0 0 {name=l107 lab=sel_d}
C {devices/lab_pin.sym} 240 740 0 0 {name=l108 lab=apply}
C {devices/lab_pin.sym} 240 760 0 0 {name=l109 lab=applyb}
C {devices/lab_pin.sym} 400 720 0 0 {name=l110 lab=sel_q}
C {devices/lab_pin.sym} 400 740 0 0 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 400 760 0 0 {name=l112 lab=vss}
T {apply on p2 fall} 260 770 0 0 0.15 0.15 {}
C {clkgen_dff.sym} 640 720 0 0 {name=xapp_swap}
C {devices/lab_pin.sym} 560 720 0 0 {name=l113 lab=swap_d}
C {devices/lab_pin.sym} 560 740 0 0 {name=l114 lab=apply}
C {devices/lab_pin.sym} 560 760 0 0 {name=l115 lab=applyb}
C {devices/lab_pin.sym} 720 720 0 0 {name=l116 lab=swap_q}
C {devices/lab_pin.sym} 720 740 0 0 {name=l117 lab=vdd}
C {devices/lab_pin.sym} 720 760 0 0 {name=l118 lab=vss}
T {apply on p2 fall} 580 770 0 0 0.15 0.15 {}
C {clkgen_dff.sym} 960 720 0 0 {name=xapp_rst}
C {devices/lab_pin.sym} 880 720 0 0 {name=l119 lab=rst_d}
C {devices/lab_pin.sym} 880 740 0 0 {name=l120 lab=apply}
C {devices/lab_pin.sym} 880 760 0 0 {name=l121 lab=applyb}
C {devices/lab_pin.sym} 1040 720 0 0 {name=l122 lab=rst_q}
C {devices/lab_pin.sym} 1040 740 0 0 {name=l123 lab=vdd}
C {devices/lab_pin.sym} 1040 760 0 0 {name=l124 lab=vss}
T {apply on p2 fall} 900 770 0 0 0.15 0.15 {}
C {clkgen_dff.sym} 1280 720 0 0 {name=xapp_first}
C {devices/lab_pin.sym} 1200 720 0 0 {name=l125 lab=first_d}
C {devices/lab_pin.sym} 1200 740 0 0 {name=l126 lab=apply}
C {devices/lab_pin.sym} 1200 760 0 0 {name=l127 lab=applyb}
C {devices/lab_pin.sym} 1360 720 0 0 {name=l128 lab=first_q}
C {devices/lab_pin.sym} 1360 740 0 0 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 1360 760 0 0 {name=l130 lab=vss}
T {apply on p2 fall} 1220 770 0 0 0.15 0.15 {}
C {clkgen_inv.sym} 1600 720 0 0 {name=xselq}
C {devices/lab_pin.sym} 1520 720 0 0 {name=l131 lab=sel_q}
C {devices/lab_pin.sym} 1680 720 0 0 {name=l132 lab=sel_qb}
C {devices/lab_pin.sym} 1680 740 0 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} 1680 760 0 0 {name=l134 lab=vss}
T {selb request} 1540 770 0 0 0.15 0.15 {}
C {clkgen_nand2.sym} 1920 720 0 0 {name=xsel}
C {devices/lab_pin.sym} 1840 720 0 0 {name=l135 lab=sel_q}
C {devices/lab_pin.sym} 1840 740 0 0 {name=l136 lab=selb_low}
C {devices/lab_pin.sym} 2000 720 0 0 {name=l137 lab=sel_n}
C {devices/lab_pin.sym} 2000 740 0 0 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 2000 760 0 0 {name=l139 lab=vss}
T {sel waits for selb low} 1860 770 0 0 0.15 0.15 {}
C {clkgen_nand2.sym} 2240 720 0 0 {name=xselb}
C {devices/lab_pin.sym} 2160 720 0 0 {name=l140 lab=sel_qb}
C {devices/lab_pin.sym} 2160 740 0 0 {name=l141 lab=sel_low}
C {devices/lab_pin.sym} 2320 720 0 0 {name=l142 lab=selb_n}
C {devices/lab_pin.sym} 2320 740 0 0 {name=l143 lab=vdd}
C {devices/lab_pin.sym} 2320 760 0 0 {name=l144 lab=vss}
T {selb waits for sel low} 2180 770 0 0 0.15 0.15 {}
C {clkgen_inv4.sym} 0 960 0 0 {name=xseld}
C {devices/lab_pin.sym} -80 960 0 0 {name=l145 lab=sel_n}
C {devices/lab_pin.sym} 80 960 0 0 {name=l146 lab=sel}
C {devices/lab_pin.sym} 80 980 0 0 {name=l147 lab=vdd}
C {devices/lab_pin.sym} 80 1000 0 0 {name=l148 lab=vss}
T {select switch driver} -60 1010 0 0 0.15 0.15 {}
C {clkgen_inv4.sym} 320 960 0 0 {name=xselbd}
C {devices/lab_pin.sym} 240 960 0 0 {name=l149 lab=selb_n}
C {devices/lab_pin.sym} 400 960 0 0 {name=l150 lab=selb}
C {devices/lab_pin.sym} 400 980 0 0 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 400 1000 0 0 {name=l152 lab=vss}
T {select switch driver} 260 1010 0 0 0.15 0.15 {}
C {clkgen_dly_bbm.sym} 640 960 0 0 {name=xsel_dly}
C {devices/lab_pin.sym} 560 960 0 0 {name=l153 lab=sel}
C {devices/lab_pin.sym} 720 960 0 0 {name=l154 lab=sel_low}
C {devices/lab_pin.sym} 720 980 0 0 {name=l155 lab=vdd}
C {devices/lab_pin.sym} 720 1000 0 0 {name=l156 lab=vss}
T {senses sel at its pin, break time} 580 1010 0 0 0.15 0.15 {}
C {clkgen_dly_bbm.sym} 960 960 0 0 {name=xselb_dly}
C {devices/lab_pin.sym} 880 960 0 0 {name=l157 lab=selb}
C {devices/lab_pin.sym} 1040 960 0 0 {name=l158 lab=selb_low}
C {devices/lab_pin.sym} 1040 980 0 0 {name=l159 lab=vdd}
C {devices/lab_pin.sym} 1040 1000 0 0 {name=l160 lab=vss}
T {senses selb at its pin, break time} 900 1010 0 0 0.15 0.15 {}
C {clkgen_inv.sym} 1280 960 0 0 {name=xswapq}
C {devices/lab_pin.sym} 1200 960 0 0 {name=l161 lab=swap_q}
C {devices/lab_pin.sym} 1360 960 0 0 {name=l162 lab=swap_qb}
C {devices/lab_pin.sym} 1360 980 0 0 {name=l163 lab=vdd}
C {devices/lab_pin.sym} 1360 1000 0 0 {name=l164 lab=vss}
T {swap polarity} 1220 1010 0 0 0.15 0.15 {}
C {clkgen_inv4.sym} 1600 960 0 0 {name=xswap}
C {devices/lab_pin.sym} 1520 960 0 0 {name=l165 lab=swap_qb}
C {devices/lab_pin.sym} 1680 960 0 0 {name=l166 lab=swap}
C {devices/lab_pin.sym} 1680 980 0 0 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 1680 1000 0 0 {name=l168 lab=vss}
T {swap driver} 1540 1010 0 0 0.15 0.15 {}
C {clkgen_inv4.sym} 1920 960 0 0 {name=xswapb}
C {devices/lab_pin.sym} 1840 960 0 0 {name=l169 lab=swap_q}
C {devices/lab_pin.sym} 2000 960 0 0 {name=l170 lab=swapb}
C {devices/lab_pin.sym} 2000 980 0 0 {name=l171 lab=vdd}
C {devices/lab_pin.sym} 2000 1000 0 0 {name=l172 lab=vss}
T {swap driver} 1860 1010 0 0 0.15 0.15 {}
C {clkgen_inv.sym} 2240 960 0 0 {name=xrstq}
C {devices/lab_pin.sym} 2160 960 0 0 {name=l173 lab=rst_q}
C {devices/lab_pin.sym} 2320 960 0 0 {name=l174 lab=rst_qb}
C {devices/lab_pin.sym} 2320 980 0 0 {name=l175 lab=vdd}
C {devices/lab_pin.sym} 2320 1000 0 0 {name=l176 lab=vss}
T {reset polarity} 2180 1010 0 0 0.15 0.15 {}
C {clkgen_inv4.sym} 0 1200 0 0 {name=xrst}
C {devices/lab_pin.sym} -80 1200 0 0 {name=l177 lab=rst_qb}
C {devices/lab_pin.sym} 80 1200 0 0 {name=l178 lab=rst}
C {devices/lab_pin.sym} 80 1220 0 0 {name=l179 lab=vdd}
C {devices/lab_pin.sym} 80 1240 0 0 {name=l180 lab=vss}
T {reset switch driver} -60 1250 0 0 0.15 0.15 {}
C {clkgen_inv.sym} 320 1200 0 0 {name=xfirstq}
C {devices/lab_pin.sym} 240 1200 0 0 {name=l181 lab=first_q}
C {devices/lab_pin.sym} 400 1200 0 0 {name=l182 lab=first_qb}
C {devices/lab_pin.sym} 400 1220 0 0 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 400 1240 0 0 {name=l184 lab=vss}
T {preset polarity} 260 1250 0 0 0.15 0.15 {}
C {clkgen_inv4.sym} 640 1200 0 0 {name=xfirst}
C {devices/lab_pin.sym} 560 1200 0 0 {name=l185 lab=first_qb}
C {devices/lab_pin.sym} 720 1200 0 0 {name=l186 lab=first}
C {devices/lab_pin.sym} 720 1220 0 0 {name=l187 lab=vdd}
C {devices/lab_pin.sym} 720 1240 0 0 {name=l188 lab=vss}
T {one preset gate} 580 1250 0 0 0.15 0.15 {}
C {devices/capa.sym} 960 1200 0 0 {name=Cw1 m=1 value=50f}
C {devices/lab_pin.sym} 960 1170 0 0 {name=l189 lab=p1}
C {devices/lab_pin.sym} 960 1230 0 0 {name=l190 lab=vss}
T {wire load estimate} 900 1250 0 0 0.15 0.15 {}
C {devices/capa.sym} 1280 1200 0 0 {name=Cw2 m=1 value=50f}
C {devices/lab_pin.sym} 1280 1170 0 0 {name=l191 lab=p1b}
C {devices/lab_pin.sym} 1280 1230 0 0 {name=l192 lab=vss}
T {wire load estimate} 1220 1250 0 0 0.15 0.15 {}
C {devices/capa.sym} 1600 1200 0 0 {name=Cw3 m=1 value=50f}
C {devices/lab_pin.sym} 1600 1170 0 0 {name=l193 lab=p1e}
C {devices/lab_pin.sym} 1600 1230 0 0 {name=l194 lab=vss}
T {wire load estimate} 1540 1250 0 0 0.15 0.15 {}
C {devices/capa.sym} 1920 1200 0 0 {name=Cw4 m=1 value=50f}
C {devices/lab_pin.sym} 1920 1170 0 0 {name=l195 lab=p1eb}
C {devices/lab_pin.sym} 1920 1230 0 0 {name=l196 lab=vss}
T {wire load estimate} 1860 1250 0 0 0.15 0.15 {}
C {devices/capa.sym} 2240 1200 0 0 {name=Cw5 m=1 value=50f}
C {devices/lab_pin.sym} 2240 1170 0 0 {name=l197 lab=p2}
C {devices/lab_pin.sym} 2240 1230 0 0 {name=l198 lab=vss}
T {wire load estimate} 2180 1250 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 1440 0 0 {name=Cw6 m=1 value=50f}
C {devices/lab_pin.sym} 0 1410 0 0 {name=l199 lab=p2b}
C {devices/lab_pin.sym} 0 1470 0 0 {name=l200 lab=vss}
T {wire load estimate} -60 1490 0 0 0.15 0.15 {}
C {devices/capa.sym} 320 1440 0 0 {name=Cw7 m=1 value=50f}
C {devices/lab_pin.sym} 320 1410 0 0 {name=l201 lab=sel}
C {devices/lab_pin.sym} 320 1470 0 0 {name=l202 lab=vss}
T {wire load estimate} 260 1490 0 0 0.15 0.15 {}
C {devices/capa.sym} 640 1440 0 0 {name=Cw8 m=1 value=50f}
C {devices/lab_pin.sym} 640 1410 0 0 {name=l203 lab=selb}
C {devices/lab_pin.sym} 640 1470 0 0 {name=l204 lab=vss}
T {wire load estimate} 580 1490 0 0 0.15 0.15 {}
C {devices/capa.sym} 960 1440 0 0 {name=Cw9 m=1 value=30f}
C {devices/lab_pin.sym} 960 1410 0 0 {name=l205 lab=swap}
C {devices/lab_pin.sym} 960 1470 0 0 {name=l206 lab=vss}
T {wire load estimate} 900 1490 0 0 0.15 0.15 {}
C {devices/capa.sym} 1280 1440 0 0 {name=Cw10 m=1 value=30f}
C {devices/lab_pin.sym} 1280 1410 0 0 {name=l207 lab=swapb}
C {devices/lab_pin.sym} 1280 1470 0 0 {name=l208 lab=vss}
T {wire load estimate} 1220 1490 0 0 0.15 0.15 {}
C {devices/capa.sym} 1600 1440 0 0 {name=Cw11 m=1 value=50f}
C {devices/lab_pin.sym} 1600 1410 0 0 {name=l209 lab=rst}
C {devices/lab_pin.sym} 1600 1470 0 0 {name=l210 lab=vss}
T {wire load estimate} 1540 1490 0 0 0.15 0.15 {}
C {devices/capa.sym} 1920 1440 0 0 {name=Cw12 m=1 value=20f}
C {devices/lab_pin.sym} 1920 1410 0 0 {name=l211 lab=first}
C {devices/lab_pin.sym} 1920 1470 0 0 {name=l212 lab=vss}
T {wire load estimate} 1860 1490 0 0 0.15 0.15 {}
C {devices/capa.sym} 2240 1440 0 0 {name=Cw13 m=1 value=20f}
C {devices/lab_pin.sym} 2240 1410 0 0 {name=l213 lab=latch}
C {devices/lab_pin.sym} 2240 1470 0 0 {name=l214 lab=vss}
T {wire load estimate} 2180 1490 0 0 0.15 0.15 {}
C {devices/capa.sym} 0 1680 0 0 {name=Cw14 m=1 value=10f}
C {devices/lab_pin.sym} 0 1650 0 0 {name=l215 lab=ck}
C {devices/lab_pin.sym} 0 1710 0 0 {name=l216 lab=vss}
T {wire load estimate} -60 1730 0 0 0.15 0.15 {}
C {devices/capa.sym} 320 1680 0 0 {name=Cw15 m=1 value=10f}
C {devices/lab_pin.sym} 320 1650 0 0 {name=l217 lab=ckn}
C {devices/lab_pin.sym} 320 1710 0 0 {name=l218 lab=vss}
T {wire load estimate} 260 1730 0 0 0.15 0.15 {}
C {devices/capa.sym} 640 1680 0 0 {name=Cw16 m=1 value=10f}
C {devices/lab_pin.sym} 640 1650 0 0 {name=l219 lab=apply}
C {devices/lab_pin.sym} 640 1710 0 0 {name=l220 lab=vss}
T {wire load estimate} 580 1730 0 0 0.15 0.15 {}
C {devices/ipin.sym} -300 -200 0 0 {name=p1 lab=clk}
C {devices/ipin.sym} -300 -180 0 0 {name=p2 lab=sel_d}
C {devices/ipin.sym} -300 -160 0 0 {name=p3 lab=swap_d}
C {devices/ipin.sym} -300 -140 0 0 {name=p4 lab=rst_d}
C {devices/ipin.sym} -300 -120 0 0 {name=p5 lab=first_d}
C {devices/opin.sym} -300 -100 0 0 {name=p6 lab=p1}
C {devices/opin.sym} -300 -80 0 0 {name=p7 lab=p1b}
C {devices/opin.sym} -300 -60 0 0 {name=p8 lab=p1e}
C {devices/opin.sym} -300 -40 0 0 {name=p9 lab=p1eb}
C {devices/opin.sym} -300 -20 0 0 {name=p10 lab=p2}
C {devices/opin.sym} -300 0 0 0 {name=p11 lab=p2b}
C {devices/opin.sym} -300 20 0 0 {name=p12 lab=latch}
C {devices/opin.sym} -300 40 0 0 {name=p13 lab=sel}
C {devices/opin.sym} -300 60 0 0 {name=p14 lab=selb}
C {devices/opin.sym} -300 80 0 0 {name=p15 lab=swap}
C {devices/opin.sym} -300 100 0 0 {name=p16 lab=swapb}
C {devices/opin.sym} -300 120 0 0 {name=p17 lab=rst}
C {devices/opin.sym} -300 140 0 0 {name=p18 lab=first}
C {devices/iopin.sym} -300 160 0 0 {name=p19 lab=vdd}
C {devices/iopin.sym} -300 180 0 0 {name=p20 lab=vss}
