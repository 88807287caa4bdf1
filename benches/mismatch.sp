mismatch -- sh, dac and int1 with forced bits, charge per clock
* ==============================================================================
* mismatch.sp -- sh, dac and int1 with forced bits, charge per clock
* ==============================================================================
* Clocks 0 and 1 reset both CI pairs, clocks 2 to 9 integrate a DC input with
* forced bits, and clocks 10 and 11 only read the final states. Each clock's u1
* is read in phase 1, just before p1e falls, and written to mismatch.txt with
* the polarity and bit that its phase 2 will apply.

.param input=0.4 clocks_per_channel=32
.csparam input={input} clocks_per_channel={clocks_per_channel}

* ------------------------------------------------------------------------------
* Supplies, references and bias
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
Ibias  vdd     ibias   10u

* ------------------------------------------------------------------------------
* DC input through 100 ohm per side
* ------------------------------------------------------------------------------
Vinp   inp_s   0       {0.9 + input / 2}
Rinp   inp_s   inp     100
Vinn   inn_s   0       {0.9 - input / 2}
Rinn   inn_s   inn     100

* ------------------------------------------------------------------------------
* Clock and the logic's controls
* ------------------------------------------------------------------------------
* CLK rises at 10 ns + (n + 1) 125 ns for clock n. The controls for clock n
* change just after CLK falls in clock n - 1, as the logic sets them, and
* clkgen applies them at p2's fall. The first clock only loads clkgen's registers.
Vclk    clk_s    0  pulse(0 {vdd} 10n 0.5n 0.5n 62n 125n)
Rclk    clk_s    clk  50
Vsel    sel_d    0  pulse({vdd} 0 198n 1n 1n 124n 250n)
Vswap   swap_d   0  pulse(0 {vdd} 198n 1n 1n 249n 500n)
Vrst    rst_d    0  pwl(0 {vdd} 323n {vdd} 324n 0)
Vfirst  first_d  0  0

* Forced bits +1, -1, -1, +1 per channel, 2 ns after CLK falls. With the
* polarities +, -, -, + this keeps u1 within 0.25 V and separates the input,
* DAC and drift terms.
Vq      q        0  pwl(0 {vdd} 699n {vdd} 700n 0 1199n 0 1200n {vdd})
Vqb     qb       0  pwl(0 0 699n 0 700n {vdd} 1199n {vdd} 1200n 0)

Xclkgen clk sel_d swap_d rst_d first_d p1 p1b p1e p1eb p2 p2b latch sel selb swap swapb rst first vdd vss clkgen

* ------------------------------------------------------------------------------
* Front end
* ------------------------------------------------------------------------------
Xsh    inp inn sump sumn p1 p1b p1e p1eb p2 p2b swap swapb vcm vcmi vdd vss sh
Xdac   sump sumn q qb p1 p2 refp refn vcm vcmi vdd vss dac
Xint1  sump sumn outp outn outp outn p1 p2 sel selb rst vcm vcmi ibias vdd vss int1

* int2's Cs2 and the comparator's u1 pair
Cloadp outp    0  0.3p
Cloadn outn    0  0.3p

* ------------------------------------------------------------------------------
* Settled common mode at the start
* ------------------------------------------------------------------------------
* The CMFB capacitors carry no DC charge, so the operating point leaves both
* outputs near 0 V and the CMFB needs about 2 us of clocks to recover. The run
* therefore starts with the outputs at VCM and cmc at the OTA's own cmref,
* which is where the switched-capacitor CMFB settles.
.param cmfb_start=0.7
.ic v(outp)=0.9 v(outn)=0.9 v(xint1.cmc)={cmfb_start}

.save v(outp) v(outn) v(xint1.cmref)

* KLU takes less CPU than the default solver on this matrix
.options klu

.control
set num_threads=1
op
let cmref = v(xint1.cmref)
alterparam cmfb_start = $&cmref
reset
tran 0.05n 1575n 0 0.25n
linearize v(outp) v(outn)
let u1 = v(outp) - v(outn)

echo "input_v $&input" > mismatch.txt
echo "reference_v 0.8" >> mismatch.txt
echo "clocks_per_channel $&clocks_per_channel" >> mismatch.txt
echo "clock channel polarity bit u1_v" >> mismatch.txt

* polarity +, -, -, + by clock mod 4; bit -1 on clocks 4 to 7
let clock = 2
while clock < 12
  let tread = 10n + (clock + 1) * 125n + 62n
  let idx = floor(tread / 0.05n + 0.5)
  let value = u1[idx]
  let channel = clock - 2 * floor(clock / 2)
  let phase = clock - 4 * floor(clock / 4)
  let polarity = 1 - 2 * ((phase eq 1) | (phase eq 2))
  let bit = 1 - 2 * ((clock ge 4) & (clock le 7))
  echo "$&clock $&channel $&polarity $&bit $&value" >> mismatch.txt
  let clock = clock + 1
end
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
