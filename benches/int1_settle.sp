int1_settle -- first-integrator settling of the channel swap step
* ==============================================================================
* int1_settle.sp -- clocked int1, 0.8 V channel swap step
* ==============================================================================
* Clock 0 runs on whatever the clkgen flip-flops start in, so clocks 1 and 2
* reset both CI pairs. Clocks 3 to 6 then integrate a 0.2 V input with forced
* decisions, 0.2 V per clock (CI_Q to -0.4 V, CI_I to +0.4 V). Clock 7 selects
* CI_Q again, so int1 steps by 0.8 V in its phase 1, timed from the CLK edge.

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
* Input: 0.2 V differential around VCM through 100 ohm
* ------------------------------------------------------------------------------
Vifp     ifp_s    0   1.0
Rifp     ifp_s    ifp 100
Vifn     ifn_s    0   0.8
Rifn     ifn_s    ifn 100

* ------------------------------------------------------------------------------
* Clock and controls
* ------------------------------------------------------------------------------
* CLK rise n at 10 ns + n x 125 ns. Each control is set 1 ns after CLK falls
* in clock n for clock n+1, as the logic bridges drive it.
Vclk     clk_s    0   PULSE(0 {vdd} 10n 0.5n 0.5n 62n 125n)
Rclk     clk_s    clk 50
Vsel_d   sel_d_s  0   PWL(0 {vdd} 73.5n {vdd} 74.5n 0 198.5n 0 199.5n {vdd} 323.5n {vdd} 324.5n 0
+                         448.5n 0 449.5n {vdd} 573.5n {vdd} 574.5n 0 698.5n 0 699.5n {vdd}
+                         823.5n {vdd} 824.5n 0 948.5n 0 949.5n {vdd})
Rsel_d   sel_d_s  sel_d 100
Vrst_d   rst_d_s  0   PWL(0 0 73.5n 0 74.5n {vdd} 323.5n {vdd} 324.5n 0)
Rrst_d   rst_d_s  rst_d 100
Vswap_d  swap_d_s 0   PWL(0 0 323.5n 0 324.5n {vdd} 448.5n {vdd} 449.5n 0 573.5n 0 574.5n {vdd}
+                         698.5n {vdd} 699.5n 0 823.5n 0 824.5n {vdd})
Rswap_d  swap_d_s swap_d 100
Vfirst_d first_d  0   0
Xclk     clk sel_d swap_d rst_d first_d p1 p1b p1e p1eb p2 p2b latch sel selb
+        swap swapb rst first vdd vss clkgen

* Forced decisions, changed in phase 1 while the DAC plates sit at VCM.
* q = 1 on clocks 3 and 5, q = 0 on clocks 4 and 6.
Vq       q_s      0   PWL(0 0 415n 0 416n {vdd} 540n {vdd} 541n 0 665n 0 666n {vdd}
+                         790n {vdd} 791n 0)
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

* ------------------------------------------------------------------------------
* Settled common mode at the start
* ------------------------------------------------------------------------------
* Until 1 ns each CMFB sense node is held where its refresh charge settles
* (outcm - cmc = VCM - cmref), which the operating point alone would leave to
* gmin. From 2 ns the hold carries no current.
Vsettle  settle    0   PWL(0 1 1n 1 2n 0)
Bsettle1 xdut.cmc  0   i='v(settle) * (v(xdut.cmc) - v(xdut.cmref) - (v(outp) + v(outn)) / 2 + v(vcm))'
Bsettle2 xint2.cmc 0   i='v(settle) * (v(xint2.cmc) - v(xint2.cmref) - (v(u2p) + v(u2n)) / 2 + v(vcm))'

* Both CI pairs of each integrator start with their reset charge, because the
* operating point leaves the plates of a pair that is not in reset to gmin.
.ic v(xdut.sip)=0.55  v(xdut.sin)=0.55  v(xdut.sqp)=0.55  v(xdut.sqn)=0.55
+   v(xdut.oip)=0.9   v(xdut.oin)=0.9   v(xdut.oqp)=0.9   v(xdut.oqn)=0.9
+   v(xint2.sip)=0.55 v(xint2.sin)=0.55 v(xint2.sqp)=0.55 v(xint2.sqn)=0.55
+   v(xint2.oip)=0.9  v(xint2.oin)=0.9  v(xint2.oqp)=0.9  v(xint2.oqn)=0.9

* KLU takes less CPU than the default solver here
.options klu

.control
set num_threads=1
save clk outp outn sump sumn
tran 0.2n 950n 0 0.5n
* Datasheet waveform
wrdata settle_wave.txt v(clk) v(outp) v(outn) v(sump) v(sumn)

* ------------------------------------------------------------------------------
* Settling of clock 7, band 0.1 % of the step
* ------------------------------------------------------------------------------
let u1 = v(outp) - v(outn)
let vhalf = vecmax(v(clk)) / 2
meas tran t_edge when v(clk)=vhalf rise=8
meas tran t_fall when v(clk)=vhalf fall=8
meas tran u1_start find u1 at=t_edge
let out_cm = (v(outp) + v(outn)) / 2
let sum_cm = (v(sump) + v(sumn)) / 2
meas tran out_cm_v find out_cm at=t_edge
meas tran sum_cm_v find sum_cm at=t_edge
let t_end = t_fall - 0.5e-9
meas tran u1_final find u1 at=t_end
let step_v = u1_final - u1_start
let band = 1e-3 * abs(step_v)
let error = abs(u1 - u1_final)
meas tran t_settled when error=band cross=last from=t_edge to=t_end
let settle_ns = 1e9 * (t_settled - t_edge)
echo "step_v = $&step_v"
echo "settle_ns = $&settle_ns"
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
