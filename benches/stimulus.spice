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
