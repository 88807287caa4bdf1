* ==============================================================================
* modulator.spice -- SPOQI modulator: six analog cells and sequencer logic
* ==============================================================================
* The sequencer is d_cosim model spoqi_logic, defined by each bench with the
* path of its compiled Icarus image.

.subckt modulator inp inn clk rst_n mode vcm vcmi refp refn ibias1 ibias2 vdd vss

* Sample-and-hold and DAC into the first summing nodes
xsh   inp inn sump sumn p1 p1b p1e p1eb p2 p2b swap swapb vcm vcmi vdd vss sh
xdac  sump sumn q qb p1 p2 refp refn vcm vcmi vdd vss dac

* Integrators, each OTA output joined to its integrator output
xint1 sump sumn u1p u1n u1p u1n p1 p2 sel selb rst vcm vcmi ibias1 vdd vss int1
xint2 u1p u1n u2p u2n u2p u2n p1 p2 sel selb rst vcm vcmi ibias2 vdd vss int2

* Decision and clocks
xcomp u1p u1n u2p u2n latch first q qb vdd vss comp
xclk  clk sel_d swap_d rst_d first_d p1 p1b p1e p1eb p2 p2b latch
+     sel selb swap swapb rst first vdd vss clkgen

* ------------------------------------------------------------------------------
* Sequencer logic
* ------------------------------------------------------------------------------
* Bridges switch at vdd/2; the 1 ns delays are set here, not left to defaults.
abridge_in  [q mode rst_n clk] [dbit dmode drst_n dclk] spoqi_to_logic
alogic      [dbit dmode drst_n dclk] [dfirst drst dswap dsel] spoqi_logic
abridge_out [dfirst drst dswap dsel] [first_d rst_d swap_d sel_d] spoqi_from_logic

.model spoqi_to_logic adc_bridge (in_low={vdd/2} in_high={vdd/2}
+ rise_delay=1n fall_delay=1n)
.model spoqi_from_logic dac_bridge (out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1e-15 t_rise=1n t_fall=1n)

.ends modulator
