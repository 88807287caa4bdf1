noise_transfer -- charge noise left on CI by phase 2
* ==============================================================================
* noise_transfer.sp -- charge noise left on CI by phase 2
* ==============================================================================
* Phase 2 is held static with the I pair selected and q = 1. The voltage across
* the CI pair is what p2 leaves on it, so its integrated noise holds the OTA,
* the phase-2 switches of sh, dac and int1, and the references. The DC paths
* are 1e15 H inductors, which add no noise and are open above 1 Hz.

* ------------------------------------------------------------------------------
* Supplies, references and source
* ------------------------------------------------------------------------------
Vdd    vdd     0       {vdd}
Vss    vss     0       0
Vvcm   vcm_s   0       0.9
Rvcm   vcm_s   vcm     10
Cvcm   vcm     0       100p
Vvcmi  vcmi_s  0       0.55
Rvcmi  vcmi_s  vcmi    10
Cvcmi  vcmi    0       100p
Vrefp  refp_s  0       1.3 ac 1
Rrefp  refp_s  refp    10
Crefp  refp    0       100p
Vrefn  refn_s  0       0.5 ac -1
Rrefn  refn_s  refn    10
Crefn  refn    0       100p
Ibias  vdd     ibias   10u
Vinp   inp_s   0       0.9
Rinp   inp_s   inp     100
Vinn   inn_s   0       0.9
Rinn   inn_s   inn     100

* ------------------------------------------------------------------------------
* Phase 2, I pair, q = 1
* ------------------------------------------------------------------------------
Von    on      0       {vdd}
Xsh    inp inn sump sumn vss on vss on on vss vss on vcm vcmi vdd vss sh
Xdac   sump sumn on vss vss on refp refn vcm vcmi vdd vss dac
Xint1  sump sumn outp outn outp outn vss on on vss vss vcm vcmi ibias vdd vss int1

* int2's Cs2 and the comparator's u1 pair
Cloadp outp    0       0.3p
Cloadn outn    0       0.3p

* ------------------------------------------------------------------------------
* DC servos
* ------------------------------------------------------------------------------
Esp    servo_p  0  vol='v(vcmi) + 0.5 * (v(outp) - v(outn))'
Esn    servo_n  0  vol='v(vcmi) - 0.5 * (v(outp) - v(outn))'
Lsp    servo_p  sump      1e15
Lsn    servo_n  sumn      1e15
Ecm    servo_cm 0  vol='v(xint1.cmref) + 0.5 * (v(outp) + v(outn)) - v(vcm)'
Lcm    servo_cm xint1.cmc 1e15

* ------------------------------------------------------------------------------
* Differential voltage across the I pair's plates
* ------------------------------------------------------------------------------
* Taken on the capacitor plates, because between outp and sump the select
* switches' thermal noise would add a tail up to many GHz that holds no charge.
Eci_p  ci_x    0       xint1.oip  xint1.sip  1
Eci    ci      ci_x    xint1.sin  xint1.oin  1

* KLU gives wrong .noise results
.options sparse

* Noise below the slow conversion rate (62.5 kHz) moves whole codes and is not
* averaged by the decimator, so it is integrated apart, down to the 61 Hz of a
* 1024-conversion record.
.control
set num_threads=1

* c1 from the DAC, whose plates swing 2 V differential for 1 V on each reference
ac lin 1 10k 10k
let c1 = mag(v(ci)) / 2
echo "transfer_c1 = $&c1"

noise v(ci) Vrefp dec 20 61 62.5k
setplot noise2
let low_uv = onoise_total * 1e6
echo "transfer_ci_low_uv = $&low_uv"
noise v(ci) Vrefp dec 20 62.5k 1t
setplot noise4
let high_uv = onoise_total * 1e6
echo "transfer_ci_high_uv = $&high_uv"
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
