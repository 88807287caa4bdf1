# SPOQI

SPOQI is a complex incremental sigma-delta ADC for the low-IF receiver of a
narrowband radio on SKY130. A 2 MHz real IF is sampled at 8 MHz, so
consecutive samples alternate between the I and Q components, and one fully
differential switched-capacitor path converts both. The sample-and-hold swaps
the input polarity in the pattern +, -, -, +, and each integrator holds one
capacitor pair per channel, selected on alternate clocks. Each channel is thus a
second-order lowpass incremental modulator of its baseband signal, and the two
channels share every OTA, the comparator, the input capacitors and the DAC
capacitors. A pin selects slow mode (64 clocks per channel, 62.5 kS/s complex)
or fast mode (32 clocks per channel, 125 kS/s complex). Full scale is
+-0.8 V differential.

```
 inp/inn --[ sh ]--Cs--+--[ int1 ]--u1--+--[ int2 ]--u2--+
 (100 ohm)   ^ swap    |    ^ sel, rst  |    ^ sel, rst  |
             |         +--Cd--[ dac ]   +---------------[ comp ]--q--+
             |                   ^ q, qb                     ^ first  |
 clk --[ clkgen ]-- p1, p1e, p2, latch, sel, swap, rst, first         |
           ^ sel_d, swap_d, rst_d, first_d                            |
 clk, mode, rst_n --[ spoqi_seq ]-------------------------------------+
                          \-- code_i[11:0], code_q[11:0], valid
```

## 1 Results

The first integrator is drawn (250 x 285 um, 71,250 um2, in layout/ and in
doc/int1_layout.png) and passes DRC and LVS. Every bench that holds int1 now
simulates its extracted netlist (capacitance only), with each group of parallel
fingers and MIM units written as one device of m units (design notes 5.6); int1's
own sign-off simulates Magic's netlist as it is. The other blocks are still
schematics with estimated wire loads. The bias headroom rows run on the
schematics (signoff/schematic.toml), because they read device internals, and
an extraction of capacitance alone leaves the operating point unchanged. The
SNDR and image-rejection rows come from the real-number model in model/, whose
parameters are taken at each corner from block runs on the same netlists
(section 5). Each figure names its run: the clean-clone CI run at commit ff86e20
(CI), `signoff sim signoff/spoqi.toml BENCH --corner C` of the bench alone
(sim), the crossed-corner run (`make crossed`, design notes 1.11), `make hold`
or `make model-share`.

| Row | Limit | Worst (corner) | Run | Status |
|---|---|---|---|---|
| int1 loop gain over 0.8 Vpp output | at least 60 dB | 71.8 dB (ss_hot); 57.7 dB at ff, 85 C, 1.7 V | CI; crossed | met at the four corners, missed at one crossing (pending) |
| int1 phase margin, differential and CM | at least 55 deg | 73.6 and 68.0 deg (ss_hot); 63.9 and 62.1 deg crossed | CI; crossed | met, extracted |
| int2 loop gain, phase margin, CM phase margin | 60 dB, 55 deg, 55 deg | 75.0 dB, 81.7 deg, 73.2 deg (ss_hot); 62.6 dB, 76.3 deg, 66.7 deg crossed | CI; crossed | met, schematic |
| int1 settling of a 0.8 V step to 0.1 % | at most 50 ns | 36.5 ns (ss_hot), Magic's netlist and the merged one alike | CI, signoff/int1.toml and signoff/spoqi.toml | met, extracted |
| Fast mode, three tones, code against the ideal | at most 4 LSB | 0 LSB (tt, ss_cold, ss_hot), 1 LSB (ff_cold) | CI | met, extracted |
| Slow mode, one tone, code against the ideal | at most 4 LSB | 0 LSB (tt) | CI | met, extracted |
| Supply power, slow mode | at most 2.5 mW | 0.996 mW (tt) | CI | met, extracted |
| Supply power, fast mode (no row) | none | 0.997 mW (tt), 0.856 to 1.171 mW (ff_cold) | CI | extracted |
| I and Q offsets without mismatch, difference (own row) | at most 1 mV | 0.46 mV (ss_cold) | CI | met, extracted |
| Start-up from a 1 us supply ramp with the clock running, to both common modes within 10 mV | at most 5 us | 1.32 us (all four corners) | CI | met, extracted |
| Current-source headroom (own rows) | at least 0.15 V | 0.157 V int1, 0.153 V int2 (ss_cold) | CI, signoff/schematic.toml | met, schematic |
| int1 hold over 64 clocks (own rows, outside CI) | at most 0.077 mV | 4.56 mV (I), 4.62 mV (Q) at tt; 8.13 and 7.84 mV with the levels exchanged | `make hold`, and a scratch run with the levels exchanged | missed, extracted, pending (design notes 5.7) |
| Model SNDR, slow mode, -3 dBFS tone 7.75 kHz above 2 MHz | at least 48 dB (stretch 54 dB) | 60.26 dB (ff_cold), 60.26 to 61.45 dB | CI | met, model |
| Model image rejection, same record | at least 40 dB | 50.19 dB (ff_cold), 50.19 to 50.44 dB | CI | met, model |
| Model codes against transistor codes, fast mode, three tones | at most 2 LSB | 0 LSB (all four corners) | CI | met, model against extracted |
| Model's residue-corrected estimate against the transistors' (own row) | at most 0.5 mV | 0.5015 mV (ff_cold); 0.16 to 0.31 mV at the other corners | CI | missed at ff_cold, pending (design notes 6.1) |
| Model, fast mode, same kind of record: SNDR and image rejection (no row) | none | 49.20 to 49.90 dB and 44.23 to 44.48 dB | CI | model |
| Logic bench failures and unknown outputs after reset | 0, 0 | 0, 0 | CI | met, RTL and model in Icarus |
| Sequencer through the OpenROAD flow: routing violations, setup and hold slack at slow and fast Liberty with 5 % derate | 0, at least 0 ns, at least 0 ns | 0; 34.958 ns (slow); 0.225 ns (fast) | CI | met, routed on sky130hd |
| Input-referred noise (stretch), estimate from .noise | at most 100 uV | 117.4 uV (ff_cold), 90.8 to 117.4 uV | CI | missed at three corners, extracted |

The test tones are 0.795 FS at 27, 153 and 297 degrees. In the CI run the
circuit's codes were 450/359, 78/359 and 359/78 at tt, ss_cold and ss_hot, the
ideal codes of the held samples, and 451/359, 77/359 and 359/77 at ff_cold; the
ideal codes keep at least 4.98 mV from a tie (ff_cold). Held samples are read
when p1e falls (design notes 6.2). The conversions start with the common modes
settled (design notes 1.9): at the first sample u1 sits at 0.886 V, the summing
nodes at 0.541 V and u2 at 0.846 V at tt. Offset and gain error, 3 sigma of 8
mismatch samples at tt on the extracted int1 in the CI run: -19.3 to +17.7 mV
and -0.023 to +0.411 %. The model's residue-corrected estimates differ from the
transistors' by 0.16 to 0.50 mV, where the ideal reference fed the same held
samples differs by 0.08 to 1.71 mV (ff_cold).

The SPOQI datasheet in doc/datasheet.rst gives both speeds, the pins, the
tables of every corner with their worst values, power, area, offset, noise and
the plots (`make datasheet`, `make plots`). Its tables are generated from the
CI run's values by scripts/datasheet.tcl, so the two documents give the same
figures.

## 2 Getting started

The machine image carries ngspice 45, xschem, Magic, Icarus Verilog 13, Yosys with
read_slang, the SKY130 kit under `$PDK_ROOT`, OpenROAD with the OpenROAD flow scripts
under `$FLOW_HOME`, and `signoff`. The spectrum
script needs Python 3 with numpy (Debian's python3-numpy, which `.ci/run`
installs). Two commands do all the rest on a fresh machine:

```
make tones    # netlists, compiles the logic and runs the main transient at typical
make test     # the product code's tests
```

`make tones` runs the whole modulator in fast mode on three 2 MHz tones at the
typical corner and prints, for each tone, the I and Q codes of the circuit next
to the ideal incremental modulator fed the samples that the circuit held, and
the real-number model's codes and fine estimates on the same samples. It takes
about 15 minutes, with one ngspice run going at a time on up to 15 cores.

Other targets are listed below.

| Target | What it does |
|---|---|
| `make flow` | the sequencer through the OpenROAD flow into build/flow, with its violations and slack |
| `make datasheet` | the datasheet's tables from a sign-off run's values (`SIGNOFF_RUNS`, `DATASHEET_RUN`) |
| `make plots` | the datasheet's plots, after int1_settle, int1_loop and model at typical; installs Debian's python3-matplotlib if it is missing |
| `make area` | the device-area estimates of the datasheet |
| `make crossed`, `make hold`, `make model-share`, `make tone-scan` | the runs outside CI of section 5 |

`signoff` is the project's sign-off tool and the project needs it. `make signoff`
runs `signoff run` on every configuration in `signoff/` and prints the pending
list. Its last line is the verdict, and only SIGNOFF PASS is signed off. A
SIGNOFF OPEN verdict means that everything that failed is on the pending list
in `signoff/pending`.

## 3 Repository

The sources are arranged as follows.

| Path | Content |
|---|---|
| `xschem/` | leaf cells sh, int1, int2, comp, dac and clkgen, with their inner subcircuits |
| `layout/` | Magic Tcl layout of int1: OTA, CI array, switch gates, CMFB, the procedures that the gate and CMFB rows share, and the top cell |
| `spice/modulator.spice` | the modulator top: six cells and the sequencer in d_cosim |
| `rtl/spoqi_seq.sv` | sequencer: clock schedule, swap pattern, reset and preset, decimators |
| `flow/` | the sequencer's OpenROAD flow: settings, SDC, repair after the clock tree, timing of the routed result at each corner |
| `benches/` | ngspice benches, their Tcl post-processing, the d_cosim wrapper, the logic bench and reset test in Icarus |
| `model/` | real-number SystemVerilog model of the analog path and its top with the unchanged sequencer, with its description |
| `scripts/` | netlisting, the merge of the drawn int1's parallel fingers, the ideal reference and its residue-corrected estimate, the held-sample measurement, noise arithmetic, the model's parameter runs and its Icarus runner, the model-against-transistor comparison, SNDR and image rejection of a complex record (spectrum.py, numpy), the tone scan, CPU time of each run, the logic bench's compile and run, the datasheet tables from a run's values, the plots (plots.py) and the device-area estimates |
| `signoff/` | sign-off configurations (modulator, drawn first integrator, bias headroom on the schematics), the locked limits and the pending list |
| `signoff/crossed/` | crossed corners of process, supply, temperature and passives, run outside CI by `make crossed` |
| `signoff/outside/` | the int1 hold bench and its rows (`make hold`), and the model record with int1's I/Q charge sharing (`make model-share`), run outside CI |
| `tests/` | tests of the product code, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | datasheet with its generated tables and plots, design review, design notes and the picture of the drawn int1 (`make layout-png`) |

## 4 Interface

The modulator subcircuit has the following ports.

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | IF input, common mode 0.9 V, +-0.8 V differential full scale |
| clk | in | 8 MHz clock, phase 1 while high |
| rst_n | in | active-low reset; one reset clock pair follows its release |
| mode | in | 1 for fast mode (M = 32), 0 for slow mode (M = 64), taken at a conversion boundary |
| vcm, vcmi | in | 0.9 V and 0.55 V common-mode references |
| refp, refn | in | 1.3 V and 0.5 V DAC references |
| ibias1, ibias2 | in | 10 uA into each integrator |
| vdd, vss | supply | 1.7 to 1.95 V |

The codes leave the sequencer spoqi_seq, whose ports are listed below. Its
comparator input is named `bit_in`, since `bit` is a SystemVerilog keyword.

| Port | Direction | Description |
|---|---|---|
| clk, rst_n, mode | in | as above |
| bit_in | in | comparator output q, sampled on the rising clock edge |
| sel_d, swap_d, rst_d, first_d | out | controls for the next clock, updated on the falling clock edge and applied by clkgen on p2's fall |
| code_i, code_q | out | 12-bit codes, 0 to M(M+1)/2 |
| valid | out | one-clock pulse with each new pair of codes |

## 5 Verification

`.ci/run` installs the packages that it uses, builds every netlist, the int1
layout (`make layout`, Magic in batch), its merged extracted netlist (`make
merged`: `signoff extract`, then scripts/merge_fingers.tcl) and the logic image
from source, runs `make test`, then `make signoff`. That runs `signoff run` on signoff/int1.toml,
signoff/schematic.toml and signoff/spoqi.toml and prints the minutes of each
check, ngspice's own CPU minutes for each bench (every deck leaves them in its
run folder), the process CPU minutes of each configuration and their sum, and
the pending list.

The first integrator has its own configuration of kind analog with the locked
settling row, DRC and LVS of its layout, and a planted layout fault. It lists
int1 alone; the settling bench's sampler, DAC, clocks and next stage enter as
included schematic netlists. The layout fault joins one CI unit to the wrong
pair and is caught by LVS. The modulator's first planted circuit fault
cuts OTA2's compensation capacitors and is caught by int2's phase margin.

The model bench runs three block decks at each corner through the corner's
header and netlists: a clocked run of clkgen, sh, dac, the extracted int1,
int2 and comp with forced bits (each channel's gain, offset and reset state,
the I/Q coupling of the drawn int1, the settling constant and slew of both
integrators, the phase windows), a static phase-2 deck (.noise of the OTA and
switches, both OTAs' DC gain, the MIM unit capacitance for the ratios read
from the netlist) and a comparator deck (offset and u2 weight). It writes the
parameters into its run folder, runs the model in Icarus with spoqi_seq
unchanged on 1024 conversions of the specification's record in slow mode and
of the same kind of record in fast mode, with seeded kT/C and OTA noise, and
measures both records with scripts/spectrum.py. The tones bench makes the same
block runs at its corner and feeds the model the samples held on Cs, without
noise, for model_error_lsb and the own row model_fine_error_mv; the ideal
reference's fine difference is printed beside it. The second circuit fault
enters one of dac's two n-side Cd units alone and is caught by the model's
SNDR, through the offsets that the block runs read. Sign-off runs the model
without the I/Q charge sharing that the hold bench reads; `make model-share`
runs the record at typical with it (design notes 6.4).

The logic bench runs spoqi_seq, unchanged, with the model on ideal block values
in Icarus (benches/logic_tb.sv). It converts held I and Q samples in both
modes, changes the mode pin in the middle of a conversion twice, and pulls
rst_n low in the middle of a slow and of a fast conversion. A reference
written from the sequencing rules of the SPOQI architecture, section 3, with
its own decimator, checks the four controls on every clock, checks valid and
both codes against the decimation of the sampled bits, and checks every code
against the ideal code of the samples fed to the model, so a slip in the
sequence fails even where the model would follow it (design review R15). The
reset test (benches/logic_reset_tb.sv) starts spoqi_seq with rst_n low and its
inputs unknown, and counts every output bit that is unknown or floating from
reset to the end of the first conversion, in each mode. The third planted fault
moves the swap pattern one clock late and is caught by the logic bench.

The flow bench takes the sequencer, unchanged, through the kit's stock OpenROAD
flow (flow/flow.tcl, or `make flow` into build/flow). It synthesises with the
slang front end and places and routes on sky130hd at 30 % utilisation, on one
core with a fixed seed. The flow repairs timing at the slow and fast Liberty
corners together (ss at -40 C and 1.6 V, ff at -40 C and 1.95 V), once the
clock tree is built. The routed result is then extracted and timed in OpenSTA
with each corner's Liberty alone and the SDC's 5 % derate, and the bench prints
the detailed router's final violation count and the worst setup and hold slack
of the two corners. In `signoff sim signoff/spoqi.toml flow --corner tt` it
took 4.6 CPU minutes (279 s), most of them in the router's pin access, which
global and detailed routing each run. The SDC follows the timing of the SPOQI
architecture, section 3, as listed below.

| Port | Constraint |
|---|---|
| clk | 125 ns |
| bit_in | arrives 0 to 20 ns after the CLK fall, sampled on the CLK rise |
| sel_d, swap_d, rst_d, first_d | leave on the CLK fall, due 10 ns before the CLK rise |
| code_i, code_q, valid | due 10 ns before the next CLK rise |
| rst_n, mode | held by the bench, so at most 125 ns to any register and no hold check |

The sign-off run has a budget of 200 CPU minutes and the whole CI run one of 35
minutes on 8 cores, and both are met. The clean-clone CI run at ff86e20
took 19.7 minutes on 8 cores and 96.6 CPU minutes over the three
configurations: int1 2.9, schematic 0.5 and spoqi 93.2, of which tones 44.3
(its three transients and its own parameter runs), mismatch 6.5, the model
fault's rerun 6.0, int1_loop 5.6, model 5.4, startup 4.7, slow 4.6 and
comp_weight 3.1, and about 7 outside ngspice (the flow, Icarus and signoff
itself). Every figure of the run before, at 3e4c699, came out the same; that
run took 217.4 CPU minutes and 51.6 minutes. The CPU time of one run depends on
the host more than on the project: the tones bench's sampling-instant deck at
tt took 21.9 CPU s alone at one time of the day and 42.2 to 45.0 s alone or in
CI an hour later, on an idle machine as well (design notes 1.13). `make
signoff` therefore runs that deck alone after the configurations and prints its
CPU time beside the total: 19.6 s after the run at ff86e20, which scales that
run to about 108 CPU minutes at the fastest reading, against about 181 for the
run at 3e4c699. Two changes of this project's own account for part of the fall.
The tones bench and the model's parameter runs start their first ngspice run at
once and each further run only when two cores of the machine have stayed idle
for ten seconds (scripts/runs.tcl), since every run beside another costs more
CPU time for the same work (design notes 1.13): they add no run while sign-off
keeps every core busy, and fill the cores that it leaves idle towards the end
of the run, where the tones bench at ff_cold ran alone before (1.14). The
start-up bench runs on KLU, in 23 to 25 % less CPU time with the same figures
(1.14). The next clean-clone CI run, at dc1d215, which only reordered how the
model's block runs are finished, gave every figure again in 91.8 CPU minutes
and 18.7 minutes (reference deck 15.6 s). The budget is printed, not gated,
since the host's speed alone moves it by a factor of two.
Earlier changes brought the run from 611 CPU minutes to 189: a clock
generator of 138 transistors instead of 370 (design notes 1.6); `set
xtrtol=7` in the tones and slow decks, since ngspice lowers its truncation
tolerance sevenfold in any deck with XSPICE devices (1.10); and the merged
netlist of the drawn int1, which ngspice evaluates in about two thirds of the
time of Magic's finger-by-finger netlist (5.6). The int1 hold bench
takes 34 CPU minutes at typical on the merged netlist and runs outside CI by
`make hold` (signoff/outside/hold.toml); it stays on the pending list.

`make crossed` runs each block's shortest bench at the thirteen crossings of
process, supply, temperature and passives that the four locked corners leave
out, `make tone-scan` lists the test tones with the largest decision margin
under held-sample errors, and `make model-share` runs the model record with
int1's I/Q charge sharing. None of them runs in CI. `make layout-png` redraws the
picture of int1 in doc/.

Every row of the specification is now built. The pending list in
`signoff/pending` holds what is built and not yet met, each with its reason
and best figure: the model's fine agreement at ff_cold, the int1 hold drift,
the one crossed-corner case, and the stretch row of input-referred noise,
which gates nothing.
