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

The table below gives the figures of the last whole sign-off run on the
schematic netlists (every block on transistors, junction areas and estimated
wire loads, no layout yet). No figure comes from a model yet, because the
real-number model is not written.
The figures come from one whole run of `signoff run signoff/spoqi.toml` in a
clean clone (`.ci/run`, 8 cores), except the first integrator's loop rows,
which come from `signoff sim signoff/spoqi.toml int1_loop` at each corner
after the bench's operating-point fix. The worst corner is named.

| Row | Limit | Worst (corner) | Status |
|---|---|---|---|
| int1 loop gain over 0.8 Vpp output | at least 60 dB | 70.7 dB (ss_hot) | met, schematic |
| int1 phase margin, differential | at least 55 deg | 76.0 deg (ss_hot) | met, schematic |
| int1 phase margin, common mode | at least 55 deg | 63.3 deg (ss_hot) | met, schematic |
| int2 loop gain over 0.8 Vpp output | at least 60 dB | 74.6 dB (ss_hot) | met, schematic |
| int2 phase margin, differential | at least 55 deg | 77.5 deg (ss_hot) | met, schematic |
| int2 phase margin, common mode | at least 55 deg | 69.1 deg (ss_hot) | met, schematic |
| int1 settling of a 0.8 V step to 0.1 % | at most 50 ns | 27.8 ns (ss_hot) | met, schematic |
| Start-up to both common modes within 10 mV | at most 5 us | 2.20 us (tt) | met, schematic |
| Fast mode, three tones, code against the ideal | at most 4 LSB | 3 LSB (tt, ss_hot) | met, schematic |
| Slow mode, one tone, code against the ideal | at most 4 LSB | 2 LSB (tt) | met, schematic |
| Supply power, slow mode | at most 2.5 mW | 1.19 mW (tt) | met, schematic |
| Model codes against transistor codes | at most 2 LSB | not measured | pending: no model |
| Model SNDR and image rejection | 48 dB, 40 dB | not measured | pending: no model |
| Logic bench, reset test, routing and slack | 0, 0, 0, 0 ns | not measured | pending: not built |
| Input-referred noise (stretch), estimate from .noise | at most 100 uV | 154.9 uV (ss_hot) | missed, schematic |
| Untrimmed offset, 3 sigma of 8 samples (stretch) | none | -35.1 to +27.1 mV | measured, schematic |
| Untrimmed gain error, 3 sigma of 8 samples (stretch) | none | -0.35 to +0.78 % | measured, schematic |

The project's own rows, from the same run, hold as well: held samples within
1.47 mV of the source EMF (limit 4 mV), no decimator or first-decision miss,
switch resistance 142 ohm in sh and 186 ohm in the DAC at ss_cold, a comparator
that resolves an exact tie in 1.6 ns with a u2 weight of 1.94 to 2.01, and
non-overlap gaps of 3.29 to 5.88 ns with every control edge at least 1.05 ns
inside the gap.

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
takes about 30 minutes on three cores.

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
| `scripts/` | netlisting, the ideal reference, the held-sample measurement, noise arithmetic |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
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
| sel_d, swap_d, rst_d, first_d | out | controls for the next clock, retimed in clkgen |
| code_i, code_q | out | 12-bit codes, 0 to M(M+1)/2 |
| valid | out | one-clock pulse with each new pair of codes |

## 5 Verification

`.ci/run` installs the packages that it uses, builds every netlist and the
logic image from source, runs `make test`, then `make signoff`, which runs
`signoff run` whole and prints the pending list and the minutes of each check
and bench.

In the clean-clone run above the spec check took 73 minutes on 8 cores. Its
fault check was stopped unfinished after the first integrator's loop bench was
mended, and the patched copy was then simulated alone at tt and ss_cold, where
int1_phase_margin fell to 47.4 and 58.9 degrees. The three fast-mode tones run in
parallel at each corner and each take about 25 CPU minutes. The slow-mode
conversion is one run of about 50 CPU minutes and sets the end of the run. The
whole run is about three times the 25 minutes planned, and a machine with two
cores would need about four hours, so the run time stays an open item in the
design notes.

What is not built yet stands in `signoff/pending` with its reason: the
real-number model and the rows that use it, the logic bench and flow, the int1
layout, the datasheet and three of the four planted faults.
