* ==============================================================================
* slow.sp -- whole modulator, slow mode, one tone, code error and power
* ==============================================================================
* 0.78 FS at 135 deg, phased for samples that start at 323.1 ns (CLK's
* falling edge of clock 0, plus the p1e delay, less the tracking lag, both
* measured by the tones bench at typical). Its decisions keep 2 mV from a tie
* when each held sample moves by up to 0.4 mV (scripts/tone_scan.tcl). rst_n
* rises before the first clock edge, so clock 0 starts at 260 ns, and the run
* stops one clock after the conversion.
.include ../spice/modulator.spice
.param fast=0 amp=0.624 phase=352.4 release=5n
.include stimulus.spice
.model spoqi_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/spoqi_cosim"]

.save v(xmod.p1e) v(xmod.p1) v(xmod.xsh.sample_p) v(xmod.xsh.sample_n)
+ v(xmod.xsh.top_p) v(xmod.xsh.top_n) v(vdd) i(Vdd) i(Vrefp) i(Vrefn) i(Vvcm) i(Vvcmi)
+ v(xmod.u1p) v(xmod.u1n) v(xmod.sump) v(xmod.sumn) v(xmod.u2p) v(xmod.u2n)

* KLU takes less CPU than the default solver here
.options klu

.control
set num_threads=1
* ngspice drops trtol to 1 in any deck with XSPICE devices. This restores the
* default of the decks without logic (design notes, 1.10).
set xtrtol=7
set wr_singlescale
set wr_vecnames
option numdgt=9
tran 0.1n 16.385u 0 2n
wrdata wave.txt v(xmod.p1e) v(xmod.p1) v(xmod.xsh.sample_p) v(xmod.xsh.sample_n)
+ v(xmod.xsh.top_p) v(xmod.xsh.top_n) v(xmod.u1p) v(xmod.u1n) v(xmod.sump) v(xmod.sumn)
+ v(xmod.u2p) v(xmod.u2n)

* Supply and reference power over the conversion
let supply = -v(vdd) * i(Vdd)
let references = -(1.3 * i(Vrefp) + 0.5 * i(Vrefn) + 0.9 * i(Vvcm) + 0.55 * i(Vvcmi))
meas tran supply_w avg supply from=0.26u to=16.26u
meas tran references_w avg references from=0.26u to=16.26u
let power_mw = supply_w * 1e3
let reference_mw = references_w * 1e3
echo "power_mw = $&power_mw"
echo "reference_power_mw = $&reference_mw"
shell tclsh $ROOT/scripts/cpu_time.tcl
.endc
.end
