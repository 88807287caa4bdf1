int1_loop -- first-integrator Tian loop gain and phase margin
* ==============================================================================
* int1_loop.sp -- first-integrator Tian loop bench
* ==============================================================================
* The switches are held static in one phase at a time. DC paths through
* 1e15 H inductors set the operating point and vanish above 1 Hz: a servo
* holds the differential output on the summing nodes, and the CMFB sense node
* gets the level that its refresh charge would give (outcm - cmc = VCM - cmref).

* ------------------------------------------------------------------------------
* Supplies, references and bias
* ------------------------------------------------------------------------------
Vdd      vdd      0   {vdd}
.csparam supply = {vdd}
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
* Static controls, phase 1 to start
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
* First integrator with Tian probes between aop/aon and outp/outn
* ------------------------------------------------------------------------------
Xdut     sump sumn aop aon outp outn p1 p2 sel selb low vcm vcmi ibias1 vdd vss int1
Vprobep  aop  outp dc 0 ac 0
Vproben  aon  outn dc 0 ac 0
Iprobep  0    outp dc 0 ac 0
Iproben  0    outn dc 0 ac 0

* ------------------------------------------------------------------------------
* Summing-node loads: sampler and DAC, decision q = 1
* ------------------------------------------------------------------------------
Vif      if_s     0   0.9
Rifp     if_s     ifp 100
Rifn     if_s     ifn 100
Xsh      ifp ifn sump sumn p1 p1b p1e p1eb p2 p2b low high vcm vcmi vdd vss sh
Xdac     sump sumn high low p1 p2 refp refn vcm vcmi vdd vss dac

* ------------------------------------------------------------------------------
* Output loads: second integrator and comparator in1 pair
* ------------------------------------------------------------------------------
Xload    outp outn a2p a2n a2p a2n p1 p2 sel selb low vcm vcmi ibias2 vdd vss int2
Xcomp    outp outn a2p a2n latch low qc qbc vdd vss comp

* ------------------------------------------------------------------------------
* DC servos
* ------------------------------------------------------------------------------
* The clocked set-ups hold the output common mode at VCM + 30 mV, above the
* +26 mV that the startup bench settles to at ss_cold, and the summing nodes
* at VCMI + 40 mV, above the +26 mV that the clocked int1 reaches at ss_hot.
* The CMFB servo takes a fixed shift (outcm) for that. An operating point with
* no shift gives the servo's own level, and the shift is the rest to the
* target, so the set-up lands on it without a high-gain pull, which lost gmin
* stepping and cost six to nine times the CPU of a plain set-up (design
* notes, 1.12).
Vtarget  target   0   0
Vsumcm   sumcm    0   0
Voutcm   outcm    0   0
Esp      servo_p  0   vol='v(vcmi) + v(sumcm) + 0.5*(v(outp) - v(outn) - v(target))'
Esn      servo_n  0   vol='v(vcmi) + v(sumcm) - 0.5*(v(outp) - v(outn) - v(target))'
Lsp      servo_p  sump 1e15
Lsn      servo_n  sumn 1e15
Ecm      servo_cm 0   vol='v(xdut.cmref) + 0.5*(v(outp) + v(outn)) - v(vcm) - v(outcm)'
Lcm      servo_cm xdut.cmc 1e15

* The load integrator gets the same DC help so that it idles biased.
Elp      load_p   0   vol='v(vcmi) + 0.5*(v(a2p) - v(a2n))'
Eln      load_n   0   vol='v(vcmi) - 0.5*(v(a2p) - v(a2n))'
Llp      load_p   xload.sump 1e15
Lln      load_n   xload.sumn 1e15
Elcm     load_cm  0   vol='v(xload.cmref) + 0.5*(v(a2p) + v(a2n)) - v(vcm)'
Llcm     load_cm  xload.cmc 1e15

* The 1e15 H servos leave the operating point weakly held; at ss_cold the
* Newton search lost one of the six set-ups without a shunt to ground.
* On the extracted int1 at ff_cold the plain Newton start of each operating
* point fails and falls back to a transient op that outlasts the bench limit;
* going straight to gmin stepping converges at every corner.
.options rshunt=1e12 noopiter

.control
set num_threads=1
save outp outn vcm vprobep#branch vproben#branch

let gain_worst = 1000
let pm_worst = 1000
let cm_pm_worst = 1000

* ------------------------------------------------------------------------------
* Both phases, three output levels, DM and CM probes
* ------------------------------------------------------------------------------
foreach setup 0 1
  alter vtarget dc = 0
  alter voutcm dc = 0
  if $setup = 1
    alter vsumcm dc = 0.04
    op
    let shift = 0.03 - (0.5 * (v(outp) + v(outn)) - v(vcm))
    alter voutcm dc = $&shift
    destroy $curplot
    set cmset = clocked
  else
    alter vsumcm dc = 0
    set cmset = servo
  end
  op
  let outcm_mv = 1000 * (0.5 * (v(outp) + v(outn)) - v(vcm))
  echo "$cmset set-up: output common mode less VCM $&outcm_mv mV"
  destroy $curplot
  foreach phase 1 2
    if $phase = 1
      alter vp1 dc = $&supply
      alter vp1b dc = 0
      alter vp1e dc = $&supply
      alter vp1eb dc = 0
      alter vp2 dc = 0
      alter vp2b dc = $&supply
      alter vlatch dc = 0
    else
      alter vp1 dc = 0
      alter vp1b dc = $&supply
      alter vp1e dc = 0
      alter vp1eb dc = $&supply
      alter vp2 dc = $&supply
      alter vp2b dc = 0
      alter vlatch dc = $&supply
    end
    foreach level -0.4 0 0.4
      alter vtarget dc = $level
      foreach sgn -1 1
        if $sgn < 0
          set mode = dm
          set aphase = 180
        else
          set mode = cm
          set aphase = 0
        end

        alter vprobep acmag = 1
        alter vproben acmag = 1
        alter vproben acphase = $aphase
        alter iprobep acmag = 0
        alter iproben acmag = 0
        ac dec 10 100 1e9
        let vinj = (v(outp) + $sgn * v(outn)) / 2
        let iinj = (i(vprobep) + $sgn * i(vproben)) / 2
        set first = $curplot

        alter vprobep acmag = 0
        alter vproben acmag = 0
        alter iprobep acmag = 1
        alter iproben acmag = 1
        alter iproben acphase = $aphase
        ac dec 10 100 1e9
        let v2 = (v(outp) + $sgn * v(outn)) / 2
        let i2 = (i(vprobep) + $sgn * i(vproben)) / 2
        let v1 = {$first}.vinj
        let i1 = {$first}.iinj
        let loop = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) - v1 - i2))
        let loop_db = vdb(loop)
        let loop_ph = 180 / pi * cph(loop)
        let loop_ph = loop_ph - loop_ph[0]
        meas ac gain find loop_db at=100
        meas ac ugf when loop_db=0 fall=1
        meas ac phase find loop_ph at=ugf
        let margin = 180 + phase
        echo "$cmset phase $phase level $level $mode: gain $&gain dB, crossing $&ugf Hz, margin $&margin deg"
        * Datasheet curves: clocked set-up, mid-scale output
        if $setup = 1
          if $level = 0
            wrdata loop_{$mode}_phase{$phase}.txt loop_db loop_ph
          end
        end
        if $sgn < 0
          let gain_worst = min(gain_worst, gain)
          let pm_worst = min(pm_worst, margin)
        else
          let cm_pm_worst = min(cm_pm_worst, margin)
        end
        alter iprobep acmag = 0
        alter iproben acmag = 0
        alter iproben acphase = 0
        alter vproben acphase = 0
        destroy $first
        destroy $curplot
      end
    end
  end

end
echo "loop_gain_db = $&gain_worst"
echo "phase_margin_deg = $&pm_worst"
echo "cm_phase_margin_deg = $&cm_pm_worst"
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
