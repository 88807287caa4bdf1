clkgen_timing -- clock generator phases and control retiming
* ==============================================================================
* clkgen_timing.sp -- non-overlap, p1e lead and control edge timing
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply and 8 MHz clock through 50 ohm
* ------------------------------------------------------------------------------
Vdd    vdd 0 {vdd}
Vclk   clk_src 0 PULSE(0 {vdd} 10n 0.5n 0.5n 62n 125n)
Rclk   clk_src clk 50

* ------------------------------------------------------------------------------
* Controls as the logic bridges drive them
* ------------------------------------------------------------------------------
* Each value is set 0.5 to 3 ns after CLK fall n, for clock n+1.
Vsel_d   sel_d_src 0 PWL(0n {vdd} 73n {vdd} 74n 0 200.5n 0 201.5n {vdd} 323n {vdd}
+ 324n 0 450.5n 0 451.5n {vdd} 573n {vdd} 574n 0 700.5n 0 701.5n {vdd}
+ 823n {vdd} 824n 0 950.5n 0 951.5n {vdd} 1073n {vdd} 1074n 0
+ 1200.5n 0 1201.5n {vdd})
Rsel_d   sel_d_src sel_d 100
Vswap_d  swap_d_src 0 PWL(0n 0 75.5n 0 76.5n {vdd} 324n {vdd} 325n 0 573n 0 574n {vdd}
+ 825.5n {vdd} 826.5n 0 1074n 0 1075n {vdd})
Rswap_d  swap_d_src swap_d 100
Vrst_d   rst_d_src 0 PWL(0n 0 450.5n 0 451.5n {vdd} 700.5n {vdd} 701.5n 0)
Rrst_d   rst_d_src rst_d 100
Vfirst_d first_d_src 0 PWL(0n 0 698n 0 699n {vdd} 948n {vdd} 949n 0)
Rfirst_d first_d_src first_d 100

* ------------------------------------------------------------------------------
* Clock generator and switch gate loads
* ------------------------------------------------------------------------------
Xdut   clk sel_d swap_d rst_d first_d p1 p1b p1e p1eb p2 p2b latch sel selb
+      swap swapb rst first vdd 0 clkgen

* Gate loads from the switch sizes in sh, dac, int1, int2 and comp, about
* 30 percent over the estimate; p2b carries the sampler's hold PMOS.
Cp1    p1    0 0.2p
Cp1b   p1b   0 0.05p
Cp1e   p1e   0 0.1p
Cp1eb  p1eb  0 0.05p
Cp2    p2    0 0.4p
Cp2b   p2b   0 1.2p
Clatch latch 0 20f
Csel   sel   0 50f
Cselb  selb  0 50f
Cswap  swap  0 30f
Cswapb swapb 0 30f
Crst   rst   0 30f
Cfirst first 0 30f

.control
set num_threads=1
save vdd clk p1 p1b p1e p1eb p2 p2b latch sel selb swap swapb rst first
tran 10p 1260n 0 100p

let vh = v(vdd)[0] / 2
let vlow = v(vdd)[0] / 4

* ------------------------------------------------------------------------------
* Expected control values per clock
* ------------------------------------------------------------------------------
compose exp_sel   values 1 0 1 0 1 0 1 0 1 0
compose exp_swap  values 0 1 1 0 0 1 1 0 0 1
compose exp_rst   values 0 0 0 0 1 1 0 0 0 0
compose exp_first values 0 0 0 0 0 0 1 1 0 0
let exp_selb  = 1 - exp_sel
let exp_swapb = 1 - exp_swap

let gap_min = 1
let gap_max = 0
let lead_min = 1
let latch_after_min = 1
let latch_skew_max = 0
let margin_min = 1
let break_min = 1
let wrong = 0
let edge_max = 0

let m = 3
while m < 10
  let tr = 10.25e-9 + m * 125e-9
  let tf = tr + 62.5e-9
  let a = tr - 2e-9
  let b = tr + 20e-9
  let c = tf - 2e-9
  let d = tf + 20e-9

* ------------------------------------------------------------------------------
* Gap after CLK rise: phase 2 off, then phase 1 on
* ------------------------------------------------------------------------------
  meas tran p2f   when v(p2)=$&vh   fall=1 from=$&a to=$&b
  meas tran p2br  when v(p2b)=$&vh  rise=1 from=$&a to=$&b
  meas tran p1r   when v(p1)=$&vh   rise=1 from=$&a to=$&b
  meas tran p1er  when v(p1e)=$&vh  rise=1 from=$&a to=$&b
  meas tran p1bf  when v(p1b)=$&vh  fall=1 from=$&a to=$&b
  meas tran p1ebf when v(p1eb)=$&vh fall=1 from=$&a to=$&b
  meas tran latf  when v(latch)=$&vh fall=1 from=$&a to=$&b
  let off_last  = max(p2f, p2br)
  let off_first = min(p2f, p2br)
  let on_first  = min(min(p1r, p1er), min(p1bf, p1ebf))
  let on_last   = max(max(p1r, p1er), max(p1bf, p1ebf))
  let gap_min = min(gap_min, on_first - off_last)
  let gap_max = max(gap_max, on_last - off_first)
  let latch_skew_max = max(latch_skew_max, abs(latf - p2f))

* ------------------------------------------------------------------------------
* Gap after CLK fall: p1e, then p1, then phase 2 on
* ------------------------------------------------------------------------------
  meas tran p1ef  when v(p1e)=$&vh  fall=1 from=$&c to=$&d
  meas tran p1ebr when v(p1eb)=$&vh rise=1 from=$&c to=$&d
  meas tran p1f   when v(p1)=$&vh   fall=1 from=$&c to=$&d
  meas tran p1br  when v(p1b)=$&vh  rise=1 from=$&c to=$&d
  meas tran p2r   when v(p2)=$&vh   rise=1 from=$&c to=$&d
  meas tran p2bf  when v(p2b)=$&vh  fall=1 from=$&c to=$&d
  meas tran latr  when v(latch)=$&vh rise=1 from=$&c to=$&d
  let early_last = max(p1ef, p1ebr)
  let late_first = min(p1f, p1br)
  let late_last  = max(p1f, p1br)
  let p2_first   = min(p2r, p2bf)
  let p2_last    = max(p2r, p2bf)
  let lead_min = min(lead_min, late_first - early_last)
  let gap_min = min(gap_min, p2_first - late_last)
  let gap_max = max(gap_max, p2_last - min(p1f, p1br))
  let latch_after_min = min(latch_after_min, latr - p1ef)

* ------------------------------------------------------------------------------
* Controls: right value for this clock, edges inside the gap
* ------------------------------------------------------------------------------
  let early = tr + 30e-9
  let late = tr + 120e-9
  foreach sig sel selb swap swapb rst first
    meas tran v_old  find v($sig) at=$&a
    meas tran v_new  find v($sig) at=$&early
    meas tran v_late find v($sig) at=$&late
    let want = exp_$sig
    let want = want[m]
    if (v_new gt vh) ne want
      let wrong = wrong + 1
    end
    if (v_late gt vh) ne want
      let wrong = wrong + 1
    end
    if (v_old gt vh) ne (v_new gt vh)
      meas tran t_edge when v($sig)=$&vh cross=1 from=$&a to=$&b
      let margin_min = min(margin_min, min(t_edge - off_last, on_first - t_edge))
    end
  end

* ------------------------------------------------------------------------------
* Select break before make, both below a quarter of the supply
* ------------------------------------------------------------------------------
  if exp_sel[m] ne exp_sel[m - 1]
    if exp_sel[m] = 1
      meas tran t_off when v(selb)=$&vlow fall=1 from=$&a to=$&b
      meas tran t_on  when v(sel)=$&vlow  rise=1 from=$&a to=$&b
    else
      meas tran t_off when v(sel)=$&vlow  fall=1 from=$&a to=$&b
      meas tran t_on  when v(selb)=$&vlow rise=1 from=$&a to=$&b
    end
    let break_min = min(break_min, t_on - t_off)
  end

* ------------------------------------------------------------------------------
* Phase edges, 10 to 90 percent
* ------------------------------------------------------------------------------
  let v10 = v(vdd)[0] * 0.1
  let v90 = v(vdd)[0] * 0.9
  foreach sig p1 p1b p1e p1eb p2 p2b latch
    meas tran r10 when v($sig)=$&v10 rise=1 from=$&a to=$&d
    meas tran r90 when v($sig)=$&v90 rise=1 from=$&a to=$&d
    meas tran f90 when v($sig)=$&v90 fall=1 from=$&a to=$&d
    meas tran f10 when v($sig)=$&v10 fall=1 from=$&a to=$&d
    let edge_max = max(edge_max, max(r90 - r10, f10 - f90))
  end

  let m = m + 1
end

let gap_min_ns = gap_min * 1e9
let gap_max_ns = gap_max * 1e9
let p1e_lead_ns = lead_min * 1e9
let latch_after_p1e_ns = latch_after_min * 1e9
let latch_skew_ns = latch_skew_max * 1e9
let edge_margin_ns = margin_min * 1e9
let sel_break_ns = break_min * 1e9
let phase_edge_ns = edge_max * 1e9
echo "gap_min_ns = $&gap_min_ns"
echo "gap_max_ns = $&gap_max_ns"
echo "p1e_lead_ns = $&p1e_lead_ns"
echo "latch_after_p1e_ns = $&latch_after_p1e_ns"
echo "latch_skew_ns = $&latch_skew_ns"
echo "edge_margin_ns = $&edge_margin_ns"
echo "sel_break_ns = $&sel_break_ns"
echo "phase_edge_ns = $&phase_edge_ns"
echo "wrong_clocks = $&wrong"
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc

.end
