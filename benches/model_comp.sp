model_comp -- comparator trip points for the model
* ==============================================================================
* model_comp.sp -- comparator offset and u2 weight by bisection
* ==============================================================================
* Each trial is one decision from the operating point with latch low. The u1
* trip point is bisected at u2 = 0 and +-0.1 V, as comp_weight reads it. The
* sources are changed with alter, because reset reloads the whole deck and the
* kit's models with it.

* ------------------------------------------------------------------------------
* Supply and one decision
* ------------------------------------------------------------------------------
Vdd    vdd    0  {vdd}
Vlat   latsrc 0  pwl(0 0 3n 0 3.5n {vdd})
Rlat   latsrc latch 50
Vfirst first  0  0

* ------------------------------------------------------------------------------
* u1 and u2 around VCM through 100 ohm
* ------------------------------------------------------------------------------
V1p    s1p 0 0.9
V1n    s1n 0 0.9
V2p    s2p 0 0.9
V2n    s2n 0 0.9
R1p    s1p in1p 100
R1n    s1n in1n 100
R2p    s2p in2p 100
R2n    s2n in2n 100

Xdut   in1p in1n in2p in2n latch first q qb vdd 0 comp
Cq     q  0 50f
Cqb    qb 0 50f

.control
set num_threads=1
save q qb
let u2set = vector(3)
let u2set[1] = 0.1
let u2set[2] = -0.1
let trip = vector(3)
let vhalf = @vdd[dc] / 2

* ------------------------------------------------------------------------------
* Bisection over 60 mV around the nominal trip point
* ------------------------------------------------------------------------------
* Results pass through shell variables, because destroy all also removes the
* vectors that let made while a transient plot was current. The window is
* centred 1 mV off the nominal trip point, so that no trial lands on an exact
* tie, which the symmetric latch leaves unresolved at ss_cold.
let k = 0
while k < 3
  let u2 = u2set[k]
  let low = -2 * u2 - 0.031
  let high = -2 * u2 + 0.029
  let side = 0.9 + u2 / 2
  alter v2p = $&side
  let side = 0.9 - u2 / 2
  alter v2n = $&side

  * the window must hold the trip point
  let side = 0.9 + low / 2
  alter v1p = $&side
  let side = 0.9 - low / 2
  alter v1n = $&side
  tran 20p 8n
  meas tran q_low find v(q) at=7.5n
  set q_low = $&q_low
  destroy all
  let side = 0.9 + high / 2
  alter v1p = $&side
  let side = 0.9 - high / 2
  alter v1n = $&side
  tran 20p 8n
  meas tran q_high find v(q) at=7.5n
  set q_high = $&q_high
  destroy all
  if ($q_low > vhalf) | ($q_high < vhalf)
    echo "Error: no trip point from $&low to $&high V at u2 = $&u2 V"
  end

  let step = 0
  while step < 12
    let middle = (low + high) / 2
    let side = 0.9 + middle / 2
    alter v1p = $&side
    let side = 0.9 - middle / 2
    alter v1n = $&side
    tran 20p 8n
    meas tran q_end find v(q) at=7.5n
    meas tran qb_end find v(qb) at=7.5n
    set q_end = $&q_end
    set qb_end = $&qb_end
    destroy all
    if abs($q_end - $qb_end) < vhalf
      echo "Error: decision unresolved at u1 = $&middle V"
    end
    if $q_end > vhalf
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let trip[k] = (low + high) / 2
  let k = k + 1
end

* ------------------------------------------------------------------------------
* Offset and weight from the u1 trip shift per volt of u2
* ------------------------------------------------------------------------------
let offset_mv = trip[0] * 1000
let weight_ratio = (trip[2] - trip[1]) / 0.2
let trip_mv = trip * 1000
echo "trip points (mV): $&trip_mv"
echo "comp_offset_mv = $&offset_mv"
echo "comp_weight = $&weight_ratio"
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
