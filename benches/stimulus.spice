* ==============================================================================
* stimulus.spice -- modulator supplies, references, clock and IF source
* ==============================================================================
* Expects .param fast (1 for fast mode), amp (V differential), phase (deg of the
* sine at t = 0) and release (time of the rst_n edge).

Vdd   vdd   0 {vdd}
Vss   vss   0 0

* References through 10 ohm with 100 pF
Vvcm  vcm_s  0 0.9
Rvcm  vcm_s  vcm  10
Cvcm  vcm    0    100p
Vvcmi vcmi_s 0 0.55
Rvcmi vcmi_s vcmi 10
Cvcmi vcmi   0    100p
Vrefp refp_s 0 1.3
Rrefp refp_s refp 10
Crefp refp   0    100p
Vrefn refn_s 0 0.5
Rrefn refn_s refn 10
Crefn refn   0    100p

* Bias current into each integrator
Ib1   vdd ibias1 10u
Ib2   vdd ibias2 10u

* 8 MHz clock, 0.5 ns edges through 50 ohm; the first rising edge at 10 ns
Vclk  clk_s 0 pulse(0 {vdd} 10n 0.5n 0.5n 62n 125n)
Rclk  clk_s clk 50
Vrst  rst_s 0 pwl(0 0 {release} 0 {release + 0.5n} {vdd})
Rrst  rst_s rst_n 50
Vmode mode_s 0 {fast * vdd}
Rmode mode_s mode 50

* IF through 100 ohm per side around 0.9 V
Vinp  inp_s 0 sin(0.9 {amp / 2} 2meg 0 0 {phase})
Rinp  inp_s inp 100
Vinn  inn_s 0 sin(0.9 {-amp / 2} 2meg 0 0 {phase})
Rinn  inn_s inn 100

Xmod  inp inn clk rst_n mode vcm vcmi refp refn ibias1 ibias2 vdd vss modulator

* Settled common mode at the start
* The CMFB sense nodes have no DC path, so the operating point would leave each
* cmc where gmin puts it. Until 1 ns each cmc is held where its refresh charge
* settles (outcm - cmc = VCM - cmref), and from 2 ns the hold carries no current.
* A source does this because the d_cosim logic cannot be restarted after op and
* reset, which .ic with a measured cmref would need.
Vsettle  settle 0 pwl(0 1 1n 1 2n 0)
Bsettle1 xmod.xint1.cmc 0 i='v(settle) * (v(xmod.xint1.cmc) - v(xmod.xint1.cmref)
+        - (v(xmod.u1p) + v(xmod.u1n)) / 2 + v(vcm))'
Bsettle2 xmod.xint2.cmc 0 i='v(settle) * (v(xmod.xint2.cmc) - v(xmod.xint2.cmref)
+        - (v(xmod.u2p) + v(xmod.u2n)) / 2 + v(vcm))'

* Both CI pairs of each integrator start with their reset charge. The operating
* point holds only one pair in reset, and the plates of the other, left to gmin,
* upset both CMFBs in the second reset clock for several clocks.
.ic v(xmod.xint1.sip)=0.55 v(xmod.xint1.sin)=0.55 v(xmod.xint1.sqp)=0.55 v(xmod.xint1.sqn)=0.55
+   v(xmod.xint1.oip)=0.9  v(xmod.xint1.oin)=0.9  v(xmod.xint1.oqp)=0.9  v(xmod.xint1.oqn)=0.9
+   v(xmod.xint2.sip)=0.55 v(xmod.xint2.sin)=0.55 v(xmod.xint2.sqp)=0.55 v(xmod.xint2.sqn)=0.55
+   v(xmod.xint2.oip)=0.9  v(xmod.xint2.oin)=0.9  v(xmod.xint2.oqp)=0.9  v(xmod.xint2.oqn)=0.9

* The comparator's outputs start resolved. At ff_cold the operating point can
* leave q near the bridge threshold, and the logic input then alternates until
* ngspice gives up the operating point.
.ic v(xmod.q)=0 v(xmod.qb)={vdd}
