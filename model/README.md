# SPOQI real-number model

## 1 Design

The model is a real-number SystemVerilog description of the analog path: the
sampler with its polarity swap, int1 and int2 with one state per CI pair, the
comparator with its preset, and the DAC. It steps once per clock and is driven
by the sequencer spoqi_seq, unchanged, through the same controls and comparator
bit as the transistor transient. The controls that spoqi_seq updates on CLK's
falling edge are taken at the next rising edge, which starts the clock they
belong to. Phase 1 is CLK high and phase 2 CLK low. The comparator decides at the
falling edge, and spoqi_seq samples q at the next rising edge. Channel c is I
when sel is 1 (even clocks) and Q otherwise.

Each clock runs the steps below, with v in {-1, +1} the decision and u1[c], u2[c]
the states held by channel c's CI pairs.

| Step | Model |
|---|---|
| Clock start | at a change of channel, int1's pairs exchange `share` of their state difference (both move toward each other) |
| Phase 1 | each output settles from the state left by the last phase 2 toward u[c], which is not changed |
| Phase 1 | Cs samples x = (swap ? -vin : vin) plus the noise of section 3, and Cs2 samples int1's output u1_obs |
| End of phase 1 | v = +1 if first, else sign(u1_obs + comp_weight u2_obs + comp_offset) |
| Phase 2, rst | u1[c] = reset_c, u2[c] = 0 |
| Phase 2 | u1[c] settles from u1_obs to (u1[c] (1 + 1/a1) + c1_c (gain_c (x + offset_c) - vref v)) / (1 + (1 + gain_c c1_c + c1_c)/a1) |
| Phase 2 | u2[c] settles from u2_obs to (u2[c] (1 + 1/a2) + c2_c u1_obs) / (1 + (1 + c2_c)/a2) |
| Phase 2 | u1[c] then takes carry times the other pair's last phase-2 step |
| End of phase 2 | the other channel's int1 pair (c') moves by couple_c' (u1[c] after phase 2 - u1[c] before it), a reset included |

The state reached at the end of phase 2 is what the pair keeps, so an
incomplete transfer stays in the loop. Settling over a window T starts with a
slew at the rate slew while the remaining step exceeds slew x tau, and continues
as a single-pole exponential with the constant tau.

The coupling terms stand for the charge that an integration step of the
selected pair puts onto the floating pair through the drawn int1's plate wiring
and select-switch capacitances. The two directions are not alike in the drawn
int1, so each has its own parameter. The clocked block run holds a DC input, so
the other channel's steps there follow the own input, and a fit of each channel
alone reads the coupling as an I/Q gain difference. The parameter runs therefore
fit both channels and both directions together.

## 2 Parameters

The parameters are read from a text file of `name = value` lines in SI units,
named by `+params=`. Blank lines and text after `#` are ignored. A missing or
unreadable file, a line that is not one name and one number, an unknown or
repeated name and a missing name each end the run with an error. Only `share`
may be left out, and it is then 0. Sign-off runs use no charge sharing. The
parameters are listed below.

| Name | Unit | Meaning |
|---|---|---|
| vref | V | DAC reference, differential (0.8) |
| c1_i, c1_q | | Cd / CI1 of each int1 pair |
| c2_i, c2_q | | Cs2 / CI2 of each int2 pair |
| gain_i, gain_q | | input charge per volt over DAC charge per volt of reference |
| offset_i, offset_q | V | input-referred offset of each channel, added every clock |
| reset_i, reset_q | V | int1 state left by the reset of each pair |
| a1, a2 | V/V | OTA DC gain |
| tau1, tau2 | s | single-pole settling constant |
| slew1, slew2 | V/s | differential slew rate |
| phase1_s, phase2_s | s | settling window of phase 1 and phase 2 |
| cs, cd | F | Cs and Cd per side, for kT/C |
| temp_c | C | temperature, for kT/C |
| noise_ota | V rms | OTA noise per sample, input-referred, white |
| noise_low | V rms | input-referred noise common to a conversion |
| comp_offset | V | comparator offset, referred to u1 |
| comp_weight | | comparator weight of u2 (2) |
| couple_i, couple_q | | fraction of the other int1 pair's phase-2 step that reaches this channel's floating pair, either sign |
| carry | | fraction of the other int1 pair's last phase-2 step that the next transfer carries, either sign |
| share | | fraction of the int1 state difference exchanged at each channel change (optional) |

## 3 Noise

Every clock the sample takes three independent Gaussian draws: the kT/C of the
Cs pair, sqrt(2 k T / cs), the kT/C of the Cd pair referred to the input,
sqrt(2 k T / cd) x cd / cs, and noise_ota. One draw of noise_low at clock 0 of
each conversion is added to every sample of both channels, as an offset would
be. `$dist_normal` takes and returns integers, so every deviation is drawn in
integer nanovolts and scaled. The draws come from one seed (`+seed=`, 1 by
default), so a run repeats exactly. `+noise=0` switches every term off.

## 4 Running

The top spoqi_model_run makes the 8 MHz clock, releases rst_n between edges and
holds mode. Clock 0 of the first conversion is the third rising edge after the
release. The input is either a tone or a file of held samples. A tone is
vin = amp cos(2 pi (2 MHz + df) t + phase) with t = n x 125 ns, n counted from
the first conversion's clock 0, so the phase is that of the first I sample.
Held samples are one per clock from the first conversion on, with the swap
polarity already applied, and the top feeds vin = swap ? -held : held so that
exactly those values are converted. The options are given as plusargs.

| Plusarg | Value |
|---|---|
| +params= | parameter file (required) |
| +mode= | slow (M = 64) or fast (M = 32) (required) |
| +conversions= | conversions to run (required) |
| +codes= | output file of codes (required) |
| +samples= | held samples, one number a line, exactly 2M a conversion |
| +amp=, +df=, +phase= | tone amplitude (V differential), offset from 2 MHz (Hz), phase (degrees) |
| +seed= | seed of the noise draws (1) |
| +noise= | 0 to switch every noise term off (1) |
| +trace= | output file of the per-clock trace (none) |

The codes file holds one line `code_i code_q` per conversion, taken from
spoqi_seq's own decimator on valid. The trace holds one line per clock with the
columns below, voltages differential.

| Column | Content |
|---|---|
| 1 | conversion, from 0 |
| 2 | clock index n in the conversion, 0 to 2M - 1 |
| 3 | channel, i or q |
| 4 | sample x converted, noise included, offset excluded (V) |
| 5 | decision v, 1 or -1 |
| 6 | u1_obs at the decision (V) |
| 7 | u2_obs at the decision (V) |

The Tcl procedures in scripts/model.tcl compile the model with Icarus
(`model::compile FOLDER`), write a parameter file (`model::write_params`) and
run it (`model::run IMAGE FOLDER PARAMS -mode fast -conversions 3 -samples
LIST`, or `-amp`, `-df` and `-phase` for a tone). `model::run` returns the codes
and, with `-trace 1`, the trace, and fails on any error of the run, a missing
code or a code out of range. A slow-mode record of 1024 conversions (the
specification's -3 dBFS tone on the ideal parameters of tests/cases/model_ideal.txt)
took 9.7 s of vvp time in a run on the project's machine.
