headroom -- OTA current-source headroom at the loop bench operating points
* ==============================================================================
* headroom.sp -- OTA current-source headroom at the loop operating points
* ==============================================================================
* This bench runs on the schematics alone, because it reads device internals
* that an extracted netlist renumbers.
*
* Each integrator sits in the circuit of its loop bench, in phase 1 at zero
* output level. A change to the circuit of int1_loop.sp or int2_loop.sp must be
* made here too, or the headroom is no longer taken at their operating points.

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
Ibias1   vdd      ibias1     10u
Ibias2   vdd      ibias2     10u
Iload    vdd      ibias_load 10u

* ------------------------------------------------------------------------------
* Static controls, phase 1
* ------------------------------------------------------------------------------
Vp1      p1       0   {vdd}
Vp1b     p1b      0   0
Vp1e     p1e      0   {vdd}
Vp1eb    p1eb     0   0
Vp2      p2       0   0
Vp2b     p2b      0   {vdd}
Vlatch   latch    0   0
Vsel     sel      0   {vdd}
Vselb    selb     0   0
Vlow     low      0   0
Vhigh    high     0   {vdd}

* ------------------------------------------------------------------------------
* First integrator with the loads of int1_loop
* ------------------------------------------------------------------------------
Xint1    sump1 sumn1 aop1 aon1 outp1 outn1 p1 p2 sel selb low vcm vcmi ibias1 vdd vss int1
Vprobe1p aop1     outp1 0
Vprobe1n aon1     outn1 0

Vif      if_s     0   0.9
Rifp     if_s     ifp 100
Rifn     if_s     ifn 100
Xsh      ifp ifn sump1 sumn1 p1 p1b p1e p1eb p2 p2b low high vcm vcmi vdd vss sh
Xdac     sump1 sumn1 high low p1 p2 refp refn vcm vcmi vdd vss dac

Xload    outp1 outn1 a2p a2n a2p a2n p1 p2 sel selb low vcm vcmi ibias_load vdd vss int2
Xcomp1   outp1 outn1 a2p a2n latch low qc1 qbc1 vdd vss comp

* ------------------------------------------------------------------------------
* Second integrator with the load of int2_loop
* ------------------------------------------------------------------------------
Vu1      u1       0   0.9
Xint2    u1 u1 aop2 aon2 outp2 outn2 p1 p2 sel selb low vcm vcmi ibias2 vdd vss int2
Vprobe2p aop2     outp2 0
Vprobe2n aon2     outn2 0

Xcomp2   u1 u1 outp2 outn2 latch low qc2 qbc2 vdd vss comp

* ------------------------------------------------------------------------------
* DC servos
* ------------------------------------------------------------------------------
* The clocked set-up pulls the output common modes to VCM + 30 mV (int1) and
* VCM - 85 mV (int2), past the levels that the startup bench settles to, and
* both summing-node pairs to VCMI + 40 mV.
Vsumcm   sumcm    0   0
Voutcm1  outcm1   0   0
Voutcm2  outcm2   0   0
Vpull    pull     0   0

Esp1     servo1_p  0  vol='v(vcmi) + v(sumcm) + 0.5*(v(outp1) - v(outn1))'
Esn1     servo1_n  0  vol='v(vcmi) + v(sumcm) - 0.5*(v(outp1) - v(outn1))'
Lsp1     servo1_p  sump1 1e15
Lsn1     servo1_n  sumn1 1e15
Ecm1     servo1_cm 0  vol='v(xint1.cmref) + 0.5*(v(outp1) + v(outn1)) - v(vcm)
+                        + v(pull)*(0.5*(v(outp1) + v(outn1)) - v(vcm) - v(outcm1))'
Lcm1     servo1_cm xint1.cmc 1e15

Elp      load_p   0   vol='v(vcmi) + 0.5*(v(a2p) - v(a2n))'
Eln      load_n   0   vol='v(vcmi) - 0.5*(v(a2p) - v(a2n))'
Llp      load_p   xload.sump 1e15
Lln      load_n   xload.sumn 1e15
Elcm     load_cm  0   vol='v(xload.cmref) + 0.5*(v(a2p) + v(a2n)) - v(vcm)'
Llcm     load_cm  xload.cmc 1e15

Esp2     servo2_p  0  vol='v(vcmi) + v(sumcm) + 0.5*(v(outp2) - v(outn2))'
Esn2     servo2_n  0  vol='v(vcmi) + v(sumcm) - 0.5*(v(outp2) - v(outn2))'
Lsp2     servo2_p  xint2.sump 1e15
Lsn2     servo2_n  xint2.sumn 1e15
Ecm2     servo2_cm 0  vol='v(xint2.cmref) + 0.5*(v(outp2) + v(outn2)) - v(vcm)
+                        + v(pull)*(0.5*(v(outp2) + v(outn2)) - v(vcm) - v(outcm2))'
Lcm2     servo2_cm xint2.cmc 1e15

* The 1e15 H servos leave the operating point weakly held. The loop benches
* need this shunt to converge at ss_cold, and it stays here so that the
* operating points are theirs.
.options rshunt=1e12

.control
set num_threads=1
save outp1 outn1 outp2 outn2 vcm

* ------------------------------------------------------------------------------
* Nominal and clocked common modes
* ------------------------------------------------------------------------------
let worst = 1000 * unitvec(2)
foreach setup 0 1
  if $setup = 1
    alter vsumcm dc = 0.04
    alter voutcm1 dc = 0.03
    alter voutcm2 dc = -0.085
    alter vpull dc = 100
  end
  op

  let index = 0
  foreach block int1 int2
    let h_tail  = abs(@m.x{$block}.x1.xm3.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x{$block}.x1.xm3.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let h_sink  = abs(@m.x{$block}.x1.xm4.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x{$block}.x1.xm4.msky130_fd_pr__nfet_01v8[vdsat])
    let h_top   = abs(@m.x{$block}.x1.xm10.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x{$block}.x1.xm10.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let h_topcm = abs(@m.x{$block}.x1.xm12.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x{$block}.x1.xm12.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let h_vfn   = abs(@m.x{$block}.x1.xm29.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.x{$block}.x1.xm29.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    let h_vfp   = abs(@m.x{$block}.x1.xm32.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.x{$block}.x1.xm32.msky130_fd_pr__nfet_01v8[vdsat])
    let headroom = min(min(min(h_tail, h_sink), min(h_top, h_topcm)), min(h_vfn, h_vfp))
    let iq_ua    = 1e6 * abs(@m.x{$block}.x1.xm20.msky130_fd_pr__nfet_01v8_lvt[id])
    if index = 0
      let outcm_mv = 1000 * (0.5 * (v(outp1) + v(outn1)) - v(vcm))
    else
      let outcm_mv = 1000 * (0.5 * (v(outp2) + v(outn2)) - v(vcm))
    end

    if $setup = 0
      echo "{$block}_headroom_tail_v = $&h_tail"
      echo "{$block}_headroom_sink_v = $&h_sink"
      echo "{$block}_headroom_top_v = $&h_top"
      echo "{$block}_headroom_top_cmfb_v = $&h_topcm"
      echo "{$block}_headroom_vfn_source_v = $&h_vfn"
      echo "{$block}_headroom_vfp_sink_v = $&h_vfp"
      echo "{$block}_output_iq_ua = $&iq_ua"
      echo "{$block}_outcm_error_mv = $&outcm_mv"
    else
      echo "{$block}_clocked_headroom_v = $&headroom"
      echo "{$block}_clocked_outcm_mv = $&outcm_mv"
    end
    let worst[index] = min(worst[index], headroom)
    let index = index + 1
  end
  destroy all
end

* ------------------------------------------------------------------------------
* Worst of both set-ups
* ------------------------------------------------------------------------------
let int1_worst = worst[0]
let int2_worst = worst[1]
echo "int1_headroom_v = $&int1_worst"
echo "int2_headroom_v = $&int2_worst"
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
