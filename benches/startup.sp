startup -- integrator bias and common mode after a supply ramp
* ==============================================================================
* startup.sp -- supply ramp start-up of the modulator blocks
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply, references and bias, all ramped from 0 in 1 us
* ------------------------------------------------------------------------------
* The references and the bias current follow the supply ramp, as they would
* from an on-chip source; fixed references would forward-bias the switch
* junctions into a dead supply.
.param tramp = 1u
Vramp  ramp   0   PWL(0 0 {tramp} 1)
Bdd    vdd_s  0   V = {vdd} * v(ramp)
Rdd    vdd_s  vdd 0.1
Vss    vss    0   0
Bvcm   vcm_s  0   V = 0.9 * v(ramp)
Rvcm   vcm_s  vcm 10
Cvcm   vcm    0   100p
Bvcmi  vcmi_s 0   V = 0.55 * v(ramp)
Rvcmi  vcmi_s vcmi 10
Cvcmi  vcmi   0   100p
Brefp  refp_s 0   V = 1.3 * v(ramp)
Rrefp  refp_s refp 10
Crefp  refp   0   100p
Brefn  refn_s 0   V = 0.5 * v(ramp)
Rrefn  refn_s refn 10
Crefn  refn   0   100p
Bib1   vdd    ibias1 I = 10u * v(ramp)
Bib2   vdd    ibias2 I = 10u * v(ramp)

* ------------------------------------------------------------------------------
* Clock running from the start, 0.5 ns edges through 50 ohm
* ------------------------------------------------------------------------------
Vunit  unit   0   PULSE(0 1 10n 0.5n 0.5n 62n 125n)
Bclk   clk_s  0   V = v(vdd) * v(unit)
Rclk   clk_s  clk 50

* ------------------------------------------------------------------------------
* Controls held: pair I selected, no swap, reset or preset
* ------------------------------------------------------------------------------
Bsel   sel_s  0   V = v(vdd)
Rsel   sel_s  sel_d 100
Rswap  vss    swap_d 100
Rrst   vss    rst_d 100
Rfirst vss    first_d 100

* ------------------------------------------------------------------------------
* Zero IF input through 100 ohm per side
* ------------------------------------------------------------------------------
Binp   if_s   0   V = 0.9 * v(ramp)
Rinp   if_s   inp 100
Rinn   if_s   inn 100

* ------------------------------------------------------------------------------
* Modulator blocks, integrator outputs joined to their OTA outputs
* ------------------------------------------------------------------------------
Xclk   clk sel_d swap_d rst_d first_d p1 p1b p1e p1eb p2 p2b latch sel selb
+      swap swapb rst first vdd vss clkgen
Xsh    inp inn sump sumn p1 p1b p1e p1eb p2 p2b swap swapb vcm vcmi vdd vss sh
Xdac   sump sumn q qb p1 p2 refp refn vcm vcmi vdd vss dac
Xint1  sump sumn u1p u1n u1p u1n p1 p2 sel selb rst vcm vcmi ibias1 vdd vss int1
Xint2  u1p u1n u2p u2n u2p u2n p1 p2 sel selb rst vcm vcmi ibias2 vdd vss int2
Xcomp  u1p u1n u2p u2n latch first q qb vdd vss comp
Cq     q      vss 10f
Cqb    qb     vss 10f

* ------------------------------------------------------------------------------
* Output common modes
* ------------------------------------------------------------------------------
Bcm1   cm1    0   V = (v(u1p) + v(u1n)) / 2
Bcm2   cm2    0   V = (v(u2p) + v(u2n)) / 2

* KLU: 23 to 25 % less CPU time than the default solver at each corner, with
* the same figures and the common modes within 0.35 mV at every clock
* (design notes, 1.14). An earlier netlist stopped at 1.3 ns on a time step
* too small with it at ff_cold.
.options klu

.control
set num_threads=1
save cm1 cm2 vdd
tran 20p 4.5u 0 1n

* ------------------------------------------------------------------------------
* Common mode at the end of each phase 1, against the last four clocks
* ------------------------------------------------------------------------------
let clocks = 36
let cm1_at = vector(clocks)
let cm2_at = vector(clocks)
let k = 0
while k < clocks
  let t = 71e-9 + k * 125e-9
  meas tran c1 find v(cm1) at=$&t
  meas tran c2 find v(cm2) at=$&t
  let cm1_at[k] = c1
  let cm2_at[k] = c2
  let k = k + 1
end
let final1 = mean(cm1_at[clocks - 4, clocks - 1])
let final2 = mean(cm2_at[clocks - 4, clocks - 1])

let settled = 0
let k = 0
while k < clocks
  if abs(cm1_at[k] - final1) > 0.01
    let settled = k + 1
  end
  if abs(cm2_at[k] - final2) > 0.01
    let settled = k + 1
  end
  let k = k + 1
end
let settle_us = (71e-9 + settled * 125e-9) * 1e6
let late_clocks = clocks - settled

echo "final_cm1 = $&final1"
echo "final_cm2 = $&final2"
echo "settle_us = $&settle_us"
echo "settled_clocks_left = $&late_clocks"
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc

.end
