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

The table below gives the figures on the schematic netlists (every block on
transistors, junction areas and estimated wire loads, no layout yet). No figure
comes from a model yet, because the real-number model is not written. Each
figure names its run: `signoff sim signoff/spoqi.toml BENCH --corner C` of the
bench alone (sim), the sign-off run of this commit that was stopped after its
deck benches had finished (run A), or the clean-clone CI run of the same
circuits (CI run). The worst corner is named.

| Row | Limit | Worst (corner) | Run | Status |
|---|---|---|---|---|
| int1 loop gain over 0.8 Vpp output | at least 60 dB | 71.9 dB (ss_hot) | run A | met, schematic |
| int1 phase margin, differential | at least 55 deg | 76.6 deg (ss_hot) | run A | met, schematic |
| int1 phase margin, common mode | at least 55 deg | 69.0 deg (ss_hot) | run A | met, schematic |
| int2 loop gain over 0.8 Vpp output | at least 60 dB | 75.0 dB (ss_hot) | run A | met, schematic |
| int2 phase margin, differential | at least 55 deg | 81.7 deg (ss_hot) | run A | met, schematic |
| int2 phase margin, common mode | at least 55 deg | 73.1 deg (ss_hot) | run A | met, schematic |
| int1 settling of a 0.8 V step to 0.1 % | at most 50 ns | 35.9 ns (ff_cold) | run A | met, schematic |
| Fast mode, three tones, code against the ideal | at most 4 LSB | 1 LSB (ss_hot, ff_cold) | sim, each corner | met, schematic |
| I and Q offsets without mismatch, difference (own row) | at most 1 mV | 1.23 mV (ff_cold) | CI run | missed at ff_cold, pending |
| Slow mode, one tone, code against the ideal | at most 4 LSB | 1 LSB (tt) | CI run | met, schematic |
| Supply power, slow mode | at most 2.5 mW | 0.98 mW (tt) | CI run | met, schematic |
| Start-up to both common modes within 10 mV | at most 5 us | 1.32 us at ff_cold, 26 settled clocks left; other corners not rerun on this deck | ngspice on the CI run's ff_cold deck without KLU | met at ff_cold, schematic |
| int1 hold over 64 clocks (own rows, outside CI) | at most 0.077 mV | 319 mV (ss_hot, before the select fix) | sim | pending |
| Model codes against transistor codes | at most 2 LSB | not measured | | pending: no model |
| Model SNDR and image rejection | 48 dB, 40 dB | not measured | | pending: no model |
| Logic bench, reset test, routing and slack | 0, 0, 0, 0 ns | not measured | | pending: not built |
| Input-referred noise (stretch), estimate from .noise | at most 100 uV | 109.0 uV (ff_cold) | sim, each corner | missed, schematic |
| Untrimmed offset, 3 sigma of 8 samples (stretch) | none | -30.1 to +20.5 mV | sim, tt | measured, schematic |
| Untrimmed gain error, 3 sigma of 8 samples (stretch) | none | -0.148 to +0.021 % | sim, tt | measured, schematic |

The test tones are 0.795 FS at 27, 153 and 297 degrees. With the samples held at
each corner their decisions kept at least 7.5 mV from a tie (16.4 mV at tt), and
the ideal codes from the held samples were 450/359, 78/359 and 359/78 at every
corner, with the circuit's codes at most 1 LSB off. The common modes at the
first sample of the conversion were 0.882 to 0.929 V for u1 and 0.538 to
0.581 V for the summing nodes. At ff_cold int2's outputs sat at 0 V until
2.3 us, into the conversion, after the operating point at the start of the run
(doc/design_notes.rst, 2.13), so the settled start is not yet met there.

## 2 Getting started

The machine image carries ngspice 45, xschem, Icarus Verilog 13, Yosys with
read_slang, the SKY130 kit under `$PDK_ROOT` and `signoff`. Two commands do all
the rest on a fresh machine:

```
make tones    # netlists, compiles the logic and runs the main transient at typical
make test     # the product code's tests
```

`make tones` runs the whole modulator in fast mode on three 2 MHz tones at the
typical corner and prints, for each tone, the I and Q codes of the circuit next
to the ideal incremental modulator fed the samples that the circuit held. It
takes about 15 minutes on three cores.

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
| `spice/modulator.spice` | the modulator top: six cells and the sequencer in d_cosim |
| `rtl/spoqi_seq.sv` | sequencer: clock schedule, swap pattern, reset and preset, decimators |
| `benches/` | ngspice benches, their Tcl post-processing and the d_cosim wrapper |
| `scripts/` | netlisting, the ideal reference, the held-sample measurement, noise arithmetic, the tone scan, CPU time of each run |
| `signoff/` | sign-off configurations (modulator, drawn first integrator), the locked limits and the pending list |
| `signoff/crossed/` | crossed corners of process, supply, temperature and passives, run outside CI by `make crossed` |
| `signoff/outside/` | the int1 hold bench and its rows, run outside CI by `make hold` |
| `tests/` | tests of the product code, their inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `doc/` | design review and design notes |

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

`.ci/run` installs the packages that it uses, builds every netlist and the
logic image from source, runs `make test`, then `make signoff`. That runs
`signoff run` on signoff/int1.toml and signoff/spoqi.toml and prints the minutes
of each check, ngspice's own CPU minutes for each bench (every deck leaves them
in its run folder), the process CPU minutes of each configuration and their sum,
and the pending list.

The first integrator has its own configuration of kind analog with the locked
settling row. Until int1 is drawn it runs that row on the schematic and lists
the drawn row as pending.

The sign-off run is over its budget of 200 CPU minutes. A fast-mode tone now
takes about 14 CPU minutes at typical (24 before the lighter clock generator),
so the twelve tone runs took 203 CPU minutes in a clean-clone run on 8 cores.
doc/design_notes.rst lists each lever that was measured and why the larger ones
were not taken. For the same reason the int1 hold bench, which takes over
45 CPU minutes at typical, is run outside CI by `make hold`
(signoff/outside/hold.toml) and stays on the pending list.

`make crossed` runs each block's shortest bench at the thirteen crossings of
process, supply, temperature and passives that the four locked corners leave
out, and `make tone-scan` lists the test tones with the largest decision margin
under held-sample errors. Neither runs in CI.

What is not built yet stands in `signoff/pending` with its reason: the
real-number model and the rows that use it, the logic bench and flow, the int1
layout, the datasheet and three of the four planted faults.
