model_static -- static phase 2 of both integrators for the model
* ==============================================================================
* model_static.sp -- phase-2 noise, OTA gains and MIM units
* ==============================================================================
* int1 is held in phase 2 exactly as in the noise transfer deck, with the I
* pair selected and q = 1. int2 is held in phase 2 beside it on its own
* references, so that neither copy reaches the other's nodes. The DC paths are
* 1e15 H inductors, which add no noise and are open above 1 Hz.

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
* int1 in phase 2, I pair, q = 1
* ------------------------------------------------------------------------------
Von    on      0       {vdd}
Xsh    inp inn sump sumn vss on vss on on vss vss on vcm vcmi vdd vss sh
Xdac   sump sumn on vss vss on refp refn vcm vcmi vdd vss dac
Xint1  sump sumn outp outn outp outn vss on on vss vss vcm vcmi ibias vdd vss int1

* int2's Cs2 and the comparator's u1 pair
Cloadp outp    0       0.3p
Cloadn outn    0       0.3p

Esp    servo_p  0  vol='v(vcmi) + 0.5 * (v(outp) - v(outn))'
Esn    servo_n  0  vol='v(vcmi) - 0.5 * (v(outp) - v(outn))'
Lsp    servo_p  sump      1e15
Lsn    servo_n  sumn      1e15
Ecm    servo_cm 0  vol='v(xint1.cmref) + 0.5 * (v(outp) + v(outn)) - v(vcm)'
Lcm    servo_cm xint1.cmc 1e15

* Taken on the capacitor plates, because between outp and sump the select
* switches' thermal noise would add a tail up to many GHz that holds no charge.
Eci_p  ci_x    0       xint1.oip  xint1.sip  1
Eci    ci      ci_x    xint1.sin  xint1.oin  1

* ------------------------------------------------------------------------------
* int2 in phase 2, I pair, on its own references
* ------------------------------------------------------------------------------
Vvcm2  vcm2_s  0       0.9
Rvcm2  vcm2_s  vcm2    10
Cvcm2  vcm2    0       100p
Vvcmi2 vcmi2_s 0       0.55
Rvcmi2 vcmi2_s vcmi2   10
Cvcmi2 vcmi2   0       100p
Ibias2 vdd     ibias2  10u
Vin2   in2     0       0.9
Xint2  in2 in2 u2p u2n u2p u2n vss on on vss vss vcm2 vcmi2 ibias2 vdd vss int2

* The comparator's u2 pair
Cload2p u2p    0       0.1p
Cload2n u2n    0       0.1p

Esp2   servo2_p  0  vol='v(vcmi2) + 0.5 * (v(u2p) - v(u2n))'
Esn2   servo2_n  0  vol='v(vcmi2) - 0.5 * (v(u2p) - v(u2n))'
Lsp2   servo2_p  xint2.sump 1e15
Lsn2   servo2_n  xint2.sumn 1e15
Ecm2   servo2_cm 0  vol='v(xint2.cmref) + 0.5 * (v(u2p) + v(u2n)) - v(vcm2)'
Lcm2   servo2_cm xint2.cmc  1e15

* A noiseless current into the summing nodes drives int2 for its gain
Iac2   xint2.sumn xint2.sump dc 0 ac 1n

* ------------------------------------------------------------------------------
* One MIM unit of each size that the cells use
* ------------------------------------------------------------------------------
Vmim1  mim1    0       0 ac 1
Xmim1  mim1    0       sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
Vmim2  mim2    0       0 ac 1
Xmim2  mim2    0       sky130_fd_pr__cap_mim_m3_1 w=10.8 l=10.8

* KLU gives wrong .noise results
.options sparse

* Noise below the slow conversion rate (62.5 kHz) moves whole codes and is not
* averaged by the decimator, so it is integrated apart, down to the 61 Hz of a
* 1024-conversion record. Each noise analysis leaves its integrated plot
* current, whose number depends on the analyses before it.
.control
set num_threads=1

* One AC run for both sets of figures, because each analysis repeats the
* operating point, which takes source stepping at ff_cold. Points 0 and 3 are
* 10 Hz and 10 kHz.
ac dec 1 10 10k

* OTA gains well below their first pole, from the voltages at their own pins
let gain1 = (v(outp) - v(outn)) / (v(sump) - v(sumn))
let gain2 = (v(u2p) - v(u2n)) / (v(xint2.sump) - v(xint2.sumn))
let low1 = gain1[0]
let low2 = gain2[0]
let a1 = mag(low1)
let a2 = mag(low2)
let a1_phase = 180 / pi * ph(low1)
let a2_phase = 180 / pi * ph(low2)
echo "a1 = $&a1"
echo "a2 = $&a2"
echo "a1_phase_deg = $&a1_phase"
echo "a2_phase_deg = $&a2_phase"

* c1 from the DAC, whose plates swing 2 V differential for 1 V on each reference
let transfer = mag(v(ci)) / 2
let c1 = transfer[3]
echo "transfer_c1 = $&c1"
let unit1 = mag(i(vmim1)) / (2 * pi * frequency)
let unit2 = mag(i(vmim2)) / (2 * pi * frequency)
let mim_11p03_f = unit1[3]
let mim_10p8_f = unit2[3]
echo "mim_11p03_f = $&mim_11p03_f"
echo "mim_10p8_f = $&mim_10p8_f"

noise v(ci) Vrefp dec 20 61 62.5k
let low_uv = onoise_total * 1e6
echo "transfer_ci_low_uv = $&low_uv"
noise v(ci) Vrefp dec 20 62.5k 1t
let high_uv = onoise_total * 1e6
echo "transfer_ci_high_uv = $&high_uv"
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
