noise_sample -- noise held on Cs and Cd at the end of phase 1
* ==============================================================================
* noise_sample.sp -- noise held on Cs and Cd at the end of phase 1
* ==============================================================================
* Phase 1 is held static. The integrated noise of the differential voltage
* across each capacitor pair is what p1e and p1 freeze on it.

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
Vrefp  refp_s  0       1.3
Rrefp  refp_s  refp    10
Crefp  refp    0       100p
Vrefn  refn_s  0       0.5
Rrefn  refn_s  refn    10
Crefn  refn    0       100p
Vinp   inp_s   0       0.9 ac 1
Rinp   inp_s   inp     100
Vinn   inn_s   0       0.9
Rinn   inn_s   inn     100

* ------------------------------------------------------------------------------
* Phase 1, straight pair, q = 1
* ------------------------------------------------------------------------------
Von    on      0       {vdd}
Xsh    inp inn sump sumn on vss on vss vss on vss on vcm vcmi vdd vss sh
Xdac   sump sumn on vss on vss refp refn vcm vcmi vdd vss dac

* The summing nodes are open in phase 1; a noiseless path gives them a level
Rsump  sump    vcmi    1e12 noisy=0
Rsumn  sumn    vcmi    1e12 noisy=0

* ------------------------------------------------------------------------------
* Differential voltage across each pair
* ------------------------------------------------------------------------------
Ecs_p  cs_x    0       xsh.sample_p  xsh.top_p  1
Ecs    cs      cs_x    xsh.top_n  xsh.sample_n  1
Ecd_p  cd_x    0       xdac.ref_p  xdac.top_p  1
Ecd    cd      cd_x    xdac.top_n  xdac.ref_n  1

* KLU gives wrong .noise results
.options sparse

.control
set num_threads=1
noise v(cs) Vinp dec 20 1k 1t
setplot noise2
let cs_uv = onoise_total * 1e6
echo "sample_cs_uv = $&cs_uv"
noise v(cd) Vinp dec 20 1k 1t
setplot noise4
let cd_uv = onoise_total * 1e6
echo "sample_cd_uv = $&cd_uv"
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
