comp_tie -- comparator tie resolution and preset
* ==============================================================================
* comp_tie.sp -- comparator tie resolution and first-decision preset
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and decision clock
* ------------------------------------------------------------------------------
Vdd   vdd 0 {vdd}
Vlat  latsrc 0 PULSE(0 {vdd} 62.5n 0.5n 0.5n 62n 125n)
Rlat  latsrc latch 50

* ------------------------------------------------------------------------------
* Inputs around VCM through the integrator output resistance
* ------------------------------------------------------------------------------
* Clocks 0 to 7: first, u1 and u2 for each decision (changed in precharge).
* n        0      1      2      3      4      5      6      7
* first    0      1      0      1      0      0      1      0
* u1     -0.8    0    -0.8   -0.8     0    +0.8   +0.8     0
* u2     -0.4    0    -0.4   -0.4     0    +0.4   +0.4     0
.param t0 = 10n
Vfirst firstsrc 0 PWL(0 0  {t0+125n} 0 {t0+126n} {vdd}  {t0+250n} {vdd} {t0+251n} 0
+                      {t0+375n} 0 {t0+376n} {vdd} {t0+500n} {vdd} {t0+501n} 0
+                      {t0+750n} 0 {t0+751n} {vdd} {t0+875n} {vdd} {t0+876n} 0)
Rfirst firstsrc first 100
Vu1   u1 0 PWL(0 -0.8  {t0+125n} -0.8 {t0+126n} 0  {t0+250n} 0 {t0+251n} -0.8
+                      {t0+500n} -0.8 {t0+501n} 0  {t0+625n} 0 {t0+626n} 0.8
+                      {t0+875n} 0.8 {t0+876n} 0)
Vu2   u2 0 PWL(0 -0.4  {t0+125n} -0.4 {t0+126n} 0  {t0+250n} 0 {t0+251n} -0.4
+                      {t0+500n} -0.4 {t0+501n} 0  {t0+625n} 0 {t0+626n} 0.4
+                      {t0+875n} 0.4 {t0+876n} 0)
B1p   s1p 0 V = 0.9 + v(u1)/2
B1n   s1n 0 V = 0.9 - v(u1)/2
B2p   s2p 0 V = 0.9 + v(u2)/2
B2n   s2n 0 V = 0.9 - v(u2)/2
R1p   s1p in1p 100
R1n   s1n in1n 100
R2p   s2p in2p 100
R2n   s2n in2n 100

* ------------------------------------------------------------------------------
* Comparator with DAC switch and bridge load
* ------------------------------------------------------------------------------
Xdut  in1p in1n in2p in2n latch first q qb vdd 0 comp
Cq    q  0 50f
Cqb   qb 0 50f

* ------------------------------------------------------------------------------
* Full-rail detectors on the latch nodes and the outputs
* ------------------------------------------------------------------------------
Bsplit split 0 V = ((v(xdut.op) > 0.9*v(vdd)) && (v(xdut.on) < 0.1*v(vdd))) || ((v(xdut.on) > 0.9*v(vdd)) && (v(xdut.op) < 0.1*v(vdd))) ? 1 : 0
Bgood  good  0 V = (v(split) > 0.5) && (((v(q) > 0.9*v(vdd)) && (v(qb) < 0.1*v(vdd))) || ((v(qb) > 0.9*v(vdd)) && (v(q) < 0.1*v(vdd)))) ? 1 : 0

.control
set num_threads=1
save latch q qb good vdd xdut.op xdut.on
tran 10p 1010n 0 50p

let vsup = v(vdd)[0]
let hi = 0.9 * vsup
let lo = 0.1 * vsup

* ------------------------------------------------------------------------------
* Each decision: time to full rail and state one latch phase later
* ------------------------------------------------------------------------------
let expect = vector(8)
let expect[0] = 0
let expect[1] = 1
let expect[2] = 0
let expect[3] = 1
let expect[4] = -1
let expect[5] = 1
let expect[6] = 1
let expect[7] = -1
let tie_worst = 0
let preset_fail = 0
let wrong = 0
let n = 0
while n < 8
  let rise_at = 62.5e-9 + 0.25e-9 + n * 125e-9
  let end_at = rise_at + 60e-9
  let stop_at = rise_at + 120e-9
  meas tran tfull when v(good)=0.5 rise=1 from=$&rise_at to=$&stop_at
  meas tran qend find v(q) at=$&end_at
  meas tran qbend find v(qb) at=$&end_at
  let took = (tfull - rise_at) * 1e9
  let state = (qend gt hi) * (qbend lt lo) - (qbend gt hi) * (qend lt lo)
  if expect[n] = -1
    if took > tie_worst
      let tie_worst = took
    end
    if abs(state) < 1
      let tie_worst = 1000
    end
  else
    if state ne 2 * expect[n] - 1
      let wrong = wrong + 1
      if expect[n] = 1
        let preset_fail = preset_fail + 1
      end
    end
    if expect[n] = 1
      if took > tie_worst
        let tie_worst = took
      end
    end
  end
  let n = n + 1
end

echo "tie_resolve_ns = $&tie_worst"
echo "preset_fail = $&preset_fail"
echo "wrong_decisions = $&wrong"
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc

.end
