comp_weight -- comparator input weights and offset
* ==============================================================================
* comp_weight.sp -- comparator u2/u1 weight ratio and offset
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and a fast decision clock
* ------------------------------------------------------------------------------
Vdd   vdd 0 {vdd}
Vlat  latsrc 0 PULSE(0 {vdd} 5n 0.5n 0.5n 4.5n 10n)
Rlat  latsrc latch 50
Vfirst first 0 0

* ------------------------------------------------------------------------------
* u1 ramp at a fixed u2, around VCM through 100 ohm
* ------------------------------------------------------------------------------
.param u1start = -0.05
.param u1slope = 0.05e6
.param u2val   = 0
B1p   s1p 0 V = 0.9 + ({u1start} + {u1slope}*time)/2
B1n   s1n 0 V = 0.9 - ({u1start} + {u1slope}*time)/2
V2p   s2p 0 {0.9 + u2val/2}
V2n   s2n 0 {0.9 - u2val/2}
R1p   s1p in1p 100
R1n   s1n in1n 100
R2p   s2p in2p 100
R2n   s2n in2n 100

Xdut  in1p in1n in2p in2n latch first q qb vdd 0 comp
Cq    q  0 50f
Cqb   qb 0 50f

.control
set num_threads=1
save q
let u2set = vector(5)
let u2set[0] = 0
let u2set[1] = 0.1
let u2set[2] = -0.1
let u2set[3] = 0.15
let u2set[4] = -0.15
let trip = vector(5)

* ------------------------------------------------------------------------------
* Coarse sweep over 200 decisions, then a fine one over 100 around the trip
* ------------------------------------------------------------------------------
let k = 0
while k < 5
  let u2 = u2set[k]
  let width = 0.1 + 0.5 * abs(u2)
  let start = -2 * u2 - width / 2
  let slope = width / 2e-6
  alterparam u2val = $&u2
  alterparam u1start = $&start
  alterparam u1slope = $&slope
  reset
  tran 20p 2.01u 0 100p
  meas tran tflip when v(q)=0.9 rise=1 from=12n
  set flip = $&tflip
  destroy all
  let coarse = start + slope * ($flip - 2e-9)
  let start = coarse - 0.003
  let slope = 0.006 / 1e-6
  alterparam u1start = $&start
  alterparam u1slope = $&slope
  reset
  tran 20p 1.01u 0 100p
  meas tran tflip when v(q)=0.9 rise=1 from=12n
  set flip = $&tflip
  destroy all
  let trip[k] = start + slope * ($flip - 2e-9)
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Ratio from the u1 trip shift per volt of u2
* ------------------------------------------------------------------------------
let offset_mv = trip[0] * 1000
let weight_ratio = (trip[2] - trip[1]) / 0.2
let weight_ratio_wide = (trip[4] - trip[3]) / 0.3
let trip_mv = trip * 1000
echo "trip points (mV): $&trip_mv"
echo "offset_mv = $&offset_mv"
echo "weight_ratio = $&weight_ratio"
echo "weight_ratio_wide = $&weight_ratio_wide"
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc

.end
