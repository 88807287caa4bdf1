switch_ron -- sh and dac switch on-resistance
* ==============================================================================
* switch_ron.sp -- sh and dac switch on-resistance
* ==============================================================================
* Both phases are held on at once, so a small current runs through two switches
* in series and each drop is read at the inner plate. The transmission gates
* follow the swept level, the others sit at their own reference.

* ------------------------------------------------------------------------------
* Supplies and levels
* ------------------------------------------------------------------------------
Vdd     vdd    0   {vdd}
Vss     vss    0   0
Von     on     0   {vdd}
Vlevel  level  0   0.9
Eabove  above  0   level 0 1.002
Ebelow  below  0   level 0 0.998

* ------------------------------------------------------------------------------
* sh, straight pair: inp to VCM through both gates, VCMI to sump
* ------------------------------------------------------------------------------
Vstraight    level      in_straight    0
Vstraight_n  level      in_straight_n  0
Vsum_sh      sum_sh     0              0.548
Vsum_sh_n    sum_sh_n   0              0.548
Vcmi         vcmi       0              0.55
Xsh_straight in_straight in_straight_n sum_sh sum_sh_n on vss on vss on vss vss on below vcmi vdd vss sh

* ------------------------------------------------------------------------------
* sh, crossed pair: inn to the p plate
* ------------------------------------------------------------------------------
Vcross       level      in_cross       0
Vcross_p     level      in_cross_p     0
Vsum_cross   sum_cross  0              0.548
Xsh_cross    in_cross_p in_cross sum_cross sum_cross on vss on vss on vss on vss below vcmi vdd vss sh

* ------------------------------------------------------------------------------
* dac: REFP and REFN plates against VCM, VCM gate on the swept level
* ------------------------------------------------------------------------------
Vrefp        refp       0              1.3
Vrefp_vcm    refp_vcm   0              1.298
Vrefn        refn       0              0.5
Vrefn_vcm    refn_vcm   0              0.502
Vsum_dac     sum_dac    0              0.548
Vsum_other   sum_other  0              0.548
Xdac_refp    sum_other sum_other on vss on on refp refp_vcm refp_vcm vcmi vdd vss dac
Xdac_refn    sum_other sum_other on vss on on refn_vcm refn refn_vcm vcmi vdd vss dac

Vvcm_tg      above      tg_refp        0
Vvcm_tg_n    above      tg_refn        0
Xdac_vcm     sum_dac sum_other on vss on on tg_refp tg_refn level vcmi vdd vss dac

.control
set num_threads=1
dc Vlevel 0.5 1.3 0.01

* sh
let i_straight    = abs(i(Vstraight))
let i_cross       = abs(i(Vcross))
let sample_ohm    = (v(level) - v(xsh_straight.sample_p)) / i_straight
let hold_ohm      = (v(xsh_straight.sample_p) - v(below)) / i_straight
let cross_ohm     = (v(level) - v(xsh_cross.sample_p)) / i_cross
let i_sum_sh      = abs(i(Vsum_sh))
let bottom_ohm    = (v(vcmi) - v(xsh_straight.top_p)) / i_sum_sh
let transfer_ohm  = (v(xsh_straight.top_p) - v(sum_sh)) / i_sum_sh

* dac
let refp_ohm      = (v(refp) - v(xdac_refp.ref_p)) / abs(i(Vrefp))
let refn_ohm      = (v(xdac_refn.ref_n) - v(refn)) / abs(i(Vrefn))
let vcm_tg_ohm    = (v(xdac_vcm.ref_p) - v(level)) / abs(i(Vvcm_tg))
let i_sum_dac     = abs(i(Vsum_dac))
let dac_bottom_ohm   = (v(vcmi) - v(xdac_vcm.top_p)) / i_sum_dac
let dac_transfer_ohm = (v(xdac_vcm.top_p) - v(sum_dac)) / i_sum_dac

let sh_sample   = max(vecmax(sample_ohm), vecmax(cross_ohm))
let sh_hold     = vecmax(hold_ohm)
let sh_sum      = max(vecmax(bottom_ohm), vecmax(transfer_ohm))
let dac_refp    = vecmax(refp_ohm)
let dac_refn    = vecmax(refn_ohm)
let dac_vcm     = vecmax(vcm_tg_ohm)
let dac_sum     = max(vecmax(dac_bottom_ohm), vecmax(dac_transfer_ohm))
let sh_worst    = max(max(sh_sample, sh_hold), sh_sum)
let dac_worst   = max(max(dac_refp, dac_refn), max(dac_vcm, dac_sum))

echo "sh_sample_ron_ohm = $&sh_sample"
echo "sh_hold_ron_ohm = $&sh_hold"
echo "sh_sum_ron_ohm = $&sh_sum"
echo "dac_refp_ron_ohm = $&dac_refp"
echo "dac_refn_ron_ohm = $&dac_refn"
echo "dac_vcm_ron_ohm = $&dac_vcm"
echo "dac_sum_ron_ohm = $&dac_sum"
echo "sh_ron_ohm = $&sh_worst"
echo "dac_ron_ohm = $&dac_worst"
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
