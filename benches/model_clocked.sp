model_clocked -- clocked front end and both integrators for the model
* ==============================================================================
* model_clocked.sp -- swap steps and charge per clock
* ==============================================================================
* Both CI pairs of each integrator start charged (int1 at +-0.4 V, int2 at
* -+0.3 V), so the first clocks are full swap steps. A full-scale input with
* the bit equal to the polarity holds int1 there, and int2 integrates back
* towards zero, which keeps it inside its range at ff_cold.
* Clocks 2 to 5 then reset each pair twice, because one reset leaves a part of
* the state that it clears (-3.1 mV after +0.4 V in a scratch run of this deck
* at tt with a single reset). Clocks 6 to 13 repeat the mismatch bench's
* clocks 2 to 9. There the other channel's steps follow the own bits, which
* hides the coupling between int1's pairs, so clocks 14 to 18 take bits that
* break that pattern. Clock 19 only reads the states.
*
*   clock     -1   0   1   2   3   4   5   6   7   8   9  10  11  12  13  14  15  16  17  18  19
*   channel    Q   I   Q   I   Q   I   Q   I   Q   I   Q   I   Q   I   Q   I   Q   I   Q   I   Q
*   polarity   +   +   -   -   +   +   -   -   +   +   -   -   +   +   -   -   +   +   -   -   +
*   bit       +1  +1  -1   .   .   .   .  +1  +1  -1  -1  -1  -1  +1  +1  -1  +1  +1  -1  +1   .
*   input    0.8 0.8 0.8   .   .   .   . 0.4 0.4 0.4 0.4 0.4 0.4 0.4 0.4 0.4 0.4 0.4 0.4 0.4 0.4
*   reset                  r   r   r   r

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------
Vdd      vdd      0    {vdd}
Vss      vss      0    0
Vvcm     vcm_s    0    0.9
Rvcm     vcm_s    vcm  10
Cvcm     vcm      0    100p
Vvcmi    vcmi_s   0    0.55
Rvcmi    vcmi_s   vcmi 10
Cvcmi    vcmi     0    100p
Vrefp    refp_s   0    1.3
Rrefp    refp_s   refp 10
Crefp    refp     0    100p
Vrefn    refn_s   0    0.5
Rrefn    refn_s   refn 10
Crefn    refn     0    100p
Ibias1   vdd      ibias1 10u
Ibias2   vdd      ibias2 10u

* ------------------------------------------------------------------------------
* Input through 100 ohm per side: 0.8 V, then 0.4 V from clock 4
* ------------------------------------------------------------------------------
Vinp     inp_s    0    pwl(0 1.3 573n 1.3 574n 1.1)
Rinp     inp_s    inp  100
Vinn     inn_s    0    pwl(0 0.5 573n 0.5 574n 0.7)
Rinn     inn_s    inn  100

* ------------------------------------------------------------------------------
* Clock and the logic's controls
* ------------------------------------------------------------------------------
* CLK rises at 135 ns + 125 ns n for clock n. The controls for clock n change
* just after CLK falls in clock n - 1, and clkgen applies them at p2's fall.
Vclk     clk_s    0    pulse(0 {vdd} 10n 0.5n 0.5n 62n 125n)
Rclk     clk_s    clk  50
Vsel     sel_d    0    pulse(0 {vdd} 73n 1n 1n 124n 250n)
Vswap    swap_d   0    pulse(0 {vdd} 198n 1n 1n 249n 500n)
Vrst     rst_d    0    pwl(0 0 323n 0 324n {vdd} 823n {vdd} 824n 0)
Vfirst   first_d  0    0

* Forced bits, 2 ns after CLK falls in the clock that they serve
Vq       q        0    pwl(0 {vdd} 324n {vdd} 325n 0 824n 0 825n {vdd} 1199n {vdd} 1200n 0
+                          1699n 0 1700n {vdd} 1949n {vdd} 1950n 0 2074n 0 2075n {vdd}
+                          2324n {vdd} 2325n 0 2449n 0 2450n {vdd})
Vqb      qb       0    pwl(0 0 324n 0 325n {vdd} 824n {vdd} 825n 0 1199n 0 1200n {vdd}
+                          1699n {vdd} 1700n 0 1949n 0 1950n {vdd} 2074n {vdd} 2075n 0
+                          2324n 0 2325n {vdd} 2449n {vdd} 2450n 0)

Xclkgen  clk sel_d swap_d rst_d first_d p1 p1b p1e p1eb p2 p2b latch sel selb
+        swap swapb rst first vdd vss clkgen

* ------------------------------------------------------------------------------
* Front end, both integrators and the comparator
* ------------------------------------------------------------------------------
Xsh      inp inn sump sumn p1 p1b p1e p1eb p2 p2b swap swapb vcm vcmi vdd vss sh
Xdac     sump sumn q qb p1 p2 refp refn vcm vcmi vdd vss dac
Xint1    sump sumn outp outn outp outn p1 p2 sel selb rst vcm vcmi ibias1 vdd vss int1
Xint2    outp outn u2p u2n u2p u2n p1 p2 sel selb rst vcm vcmi ibias2 vdd vss int2
Xcomp    outp outn u2p u2n latch first qc qbc vdd vss comp

* ------------------------------------------------------------------------------
* Settled common modes and charged pairs at the start
* ------------------------------------------------------------------------------
* Until 1 ns each CMFB sense node is held where its refresh charge settles
* (outcm - cmc = VCM - cmref), which the operating point alone would leave to
* gmin. From 2 ns the hold carries no current.
Vsettle  settle   0    pwl(0 1 1n 1 2n 0)
Bsettle1 xint1.cmc 0   i='v(settle) * (v(xint1.cmc) - v(xint1.cmref) - (v(outp) + v(outn)) / 2 + v(vcm))'
Bsettle2 xint2.cmc 0   i='v(settle) * (v(xint2.cmc) - v(xint2.cmref) - (v(u2p) + v(u2n)) / 2 + v(vcm))'

.ic v(xint1.sip)=0.55 v(xint1.sin)=0.55 v(xint1.sqp)=0.55 v(xint1.sqn)=0.55
+   v(xint1.oip)=1.1  v(xint1.oin)=0.7  v(xint1.oqp)=0.7  v(xint1.oqn)=1.1
+   v(xint2.sip)=0.55 v(xint2.sin)=0.55 v(xint2.sqp)=0.55 v(xint2.sqn)=0.55
+   v(xint2.oip)=0.75 v(xint2.oin)=1.05 v(xint2.oqp)=1.05 v(xint2.oqn)=0.75

* The clkgen registers start as clock -1 needs them, so no pair is reset or
* selected wrongly before their first load at p2's fall.
.ic v(xclkgen.sel_q)=0 v(xclkgen.swap_q)=0 v(xclkgen.rst_q)=0 v(xclkgen.first_q)=0

.save v(p1) v(p1e) v(p2) v(outp) v(outn) v(u2p) v(u2n)
+ v(xsh.sample_p) v(xsh.sample_n) v(xsh.top_p) v(xsh.top_n)

* KLU takes less CPU than the default solver on this matrix
.options klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 0.2n 2585n 0 0.5n
wrdata model_wave.txt v(p1) v(p1e) v(p2) v(outp) v(outn) v(u2p) v(u2n)
+ v(xsh.sample_p) v(xsh.sample_n) v(xsh.top_p) v(xsh.top_n)
let rows = length(time)
echo "wave_rows = $&rows"
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
