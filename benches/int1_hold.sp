int1_hold -- first-integrator channel hold over 64 clocks
* ==============================================================================
* int1_hold.sp -- I and Q states held through 64 clocks
* ==============================================================================
* Clocks 1 and 2 reset both CI pairs. Clocks 3 to 6 step CI_Q to -0.32 V and
* CI_I to +0.32 V with the DAC alone. From clock 7 each channel's decisions
* alternate in pairs (I: +1 then -1, Q: -1 then +1), so over every pair the
* DAC moves Cd x 0.8 V into the channel and takes it back, and the input,
* sampled as 0 V with swap off and then on, adds nothing either. Any drift left
* after 64 clocks is leakage, switch injection or charge shared between the
* CI pairs.

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------
Vdd      vdd      0   {vdd}
Vss      vss      0   0
Vvcm     vcm_s    0   0.9
Rvcm     vcm_s    vcm 10
Cvcm     vcm      0   100p
Vvcmi    vcmi_s   0   0.55
Rvcmi    vcmi_s   vcmi 10
Cvcmi    vcmi     0   100p
Vrefp    refp_s   0   1.3
Rrefp    refp_s   refp 10
Crefp    refp     0   100p
Vrefn    refn_s   0   0.5
Rrefn    refn_s   refn 10
Crefn    refn     0   100p
Ibias1   vdd      ibias1 10u
Ibias2   vdd      ibias2 10u

* ------------------------------------------------------------------------------
* Input: 0 V differential at VCM through 100 ohm per side
* ------------------------------------------------------------------------------
Vif      if_s     0   0.9
Rifp     if_s     ifp 100
Rifn     if_s     ifn 100

* ------------------------------------------------------------------------------
* Clock and controls
* ------------------------------------------------------------------------------
* CLK rise n at 10 ns + n x 125 ns. Each control for clock n is set 1 ns
* after CLK fall n-1, as the logic bridges drive it.
Vclk     clk_s    0   PULSE(0 {vdd} 10n 0.5n 0.5n 62n 125n)
Rclk     clk_s    clk 50
Vsel_d   sel_d_s  0   PULSE({vdd} 0 73.5n 1n 1n 124n 250n)
Rsel_d   sel_d_s  sel_d 100
Vswap_d  swap_d_s 0   PULSE(0 {vdd} 73.5n 1n 1n 249n 500n)
Rswap_d  swap_d_s swap_d 100
Vrst_d   rst_d_s  0   PWL(0 0 73.5n 0 74.5n {vdd} 323.5n {vdd} 324.5n 0)
Rrst_d   rst_d_s  rst_d 100
Vfirst_d first_d  0   0
Xclk     clk sel_d swap_d rst_d first_d p1 p1b p1e p1eb p2 p2b latch sel selb
+        swap swapb rst first vdd vss clkgen

* Forced decisions, changed in phase 1 while the DAC plates sit at VCM.
* Steps: q = 1 on clocks 3 and 5, q = 0 on 4 and 6. Hold: q = 1 on clocks
* 4k and 4k + 1, q = 0 on 4k + 2 and 4k + 3, from clock 8.
Vqstep   q_a      0   PWL(0 0 415n 0 416n {vdd} 540n {vdd} 541n 0 665n 0 666n {vdd}
+                         790n {vdd} 791n 0)
Vqhold   q_s      q_a PULSE(0 {vdd} 1040n 1n 1n 249n 500n)
Rq       q_s      q   100
Eqb      qb_s     0   vol='v(vdd) - v(q_s)'
Rqb      qb_s     qb  100

* ------------------------------------------------------------------------------
* Sampler, DAC, first integrator and its loads
* ------------------------------------------------------------------------------
Xsh      ifp ifn sump sumn p1 p1b p1e p1eb p2 p2b swap swapb vcm vcmi vdd vss sh
Xdac     sump sumn q qb p1 p2 refp refn vcm vcmi vdd vss dac
Xdut     sump sumn outp outn outp outn p1 p2 sel selb rst vcm vcmi ibias1 vdd vss int1
Xint2    outp outn u2p u2n u2p u2n p1 p2 sel selb rst vcm vcmi ibias2 vdd vss int2
Xcomp    outp outn u2p u2n latch first qc qbc vdd vss comp

.control
set num_threads=1
option klu

* The charge left on a floating CI plate is only as exact as each Newton
* solution, and the default reltol allows about 1 mV on a 0.9 V node, ten
* times the limit. reltol and vntol are tightened in this deck alone.
option reltol=1e-4 vntol=1e-7
save outp outn
tran 0.2n 9075n 0 2n

* ------------------------------------------------------------------------------
* Each state read late in phase 1, where int1 holds that channel
* ------------------------------------------------------------------------------
let u1 = v(outp) - v(outn)
let cm = (v(outp) + v(outn)) / 2
meas tran i_start find u1 at=1070n
meas tran i_end   find u1 at=9070n
meas tran q_start find u1 at=945n
meas tran q_end   find u1 at=8945n
meas tran cm_start find cm at=945n
meas tran cm_end   find cm at=9070n

let hold_drift_i_mv = 1e3 * abs(i_end - i_start)
let hold_drift_q_mv = 1e3 * abs(q_end - q_start)
let hold_shift_i_mv = 1e3 * (i_end - i_start)
let hold_shift_q_mv = 1e3 * (q_end - q_start)
echo "hold_level_i_v = $&i_start"
echo "hold_level_q_v = $&q_start"
echo "hold_shift_i_mv = $&hold_shift_i_mv"
echo "hold_shift_q_mv = $&hold_shift_q_mv"
echo "hold_drift_i_mv = $&hold_drift_i_mv"
echo "hold_drift_q_mv = $&hold_drift_q_mv"
echo "hold_cm_start_v = $&cm_start"
echo "hold_cm_end_v = $&cm_end"
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
