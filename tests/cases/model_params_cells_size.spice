* ==============================================================================
* model_params_cells_size.spice -- a CI unit of a size never probed
* ==============================================================================

.subckt sh inp inn sump sumn p1 p1b p1e p1eb p2 p2b swap swapb vcm vcmi vdd vss
XCs_p top_p sample_p sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=2 m=2 mult=2
XCs_n top_n sample_n sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=2 m=2 mult=2
Cw1 sample_p vss 10f m=1
Cw3 top_p vss 5f m=1
.ends

.subckt dac sump sumn q qb p1 p2 refp refn vcm vcmi vdd vss
XCd_p top_p ref_p sky130_fd_pr__cap_mim_m3_1 W=11.03 L=11.03 MF=2 m=2 mult=2
XCd_n top_n ref_n sky130_fd_pr__cap_mim_m3_1
+ W=11.03 L=11.03 MF=2 m=2 mult=2
Cw1 ref_p vss 10f m=1
.ends

* Flat, as extracted: merged units, single units and the plate wiring
.subckt int1 sump sumn aop aon outp outn p1 p2 sel selb rst vcm vcmi ibias vdd vss
XC4 sip oip sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8 m=10 mult=10
X9 sin oin sky130_fd_pr__cap_mim_m3_1 l=10.8 w=10.8 m=6 mult=6
X10 oin sin sky130_fd_pr__cap_mim_m3_1 l=10.8 w=10.8 m=4 mult=4
XC5 sqp oqp sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8 m=10 mult=10
XC42 sqn oqn sky130_fd_pr__cap_mim_m3_1 w=10.0 l=10.0 m=10 mult=10
XC7 vss vss sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8 m=30 mult=30
XC27 aop x1_fp sky130_fd_pr__cap_mim_m3_1 w=16.5 l=16.5
Cw169 oip sip 1.12e-13
Cw170 sin oin 112f
Cw171 sqp oqp 0.11p
Cw172 oqn sqn 1.1E-13
Cw173 oin sip 4.0e-15
Cw174 aon aop 1.48138e-14
.ends int1

.subckt int2 inp inn aop aon outp outn p1 p2 sel selb rst vcm vcmi ibias vdd vss
X1 sumn sump cmc ibias aop aon cmref vdd vss int_ota2
XC1P bp tp sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8 MF=1 m=1 mult=1
XC1N bn tn sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8 MF=1 m=1 mult=1
XCIP sip oip sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8 MF=4 m=4 mult=4
XCIN sin oin sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8 MF=4 m=4 mult=4
CwIP sip vss 10f m=1
XCQP sqp oqp sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8 MF=4 m=4 mult=4
XCQN sqn oqn sky130_fd_pr__cap_mim_m3_1 W=10.8 L=10.8 MF=4 m=4 mult=4
.ends

.subckt int_ota2 inp inn cmc ibias outp outn cmref vdd vss
XC1 outp fp sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1 m=1
.ends
