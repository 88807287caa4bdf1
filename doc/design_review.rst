=====================
SPOQI design review
=====================

1 Scope
=======

The modulator plan was reviewed before any circuit work by reviewers who had
only the specification and the plan. Each finding was shown with a concrete
failing case worked by hand or on an ideal loop model, and the plan was changed
for every one. A second reading of the plan added cases R1 to R3. No limit of
the specification was eased.

The first landing (the whole modulator on first-cut transistors) was reviewed
in turn, by one clean-clone CI run, a reading of the int1, OTA and sampler
netlists and of the settling and loop benches, and the int1 settling waveform at
ss_hot. That review added cases R4 to R10.

The drawn and extracted first integrator was reviewed from the clean-clone CI
run at 9699ea7, which added cases R11 to R14. The plan for the real-number
model, the logic's benches and the datasheet was then read against those
findings and the project as it stood, with figures worked by hand, which added
cases R15 to R19.

2 Findings
==========

The table below lists each finding with the test or run that now covers it.
Where the covering run is not built yet, the finding is listed in the pending
list of the sign-off configuration.

.. list-table::
   :header-rows: 1
   :widths: 8 34 8 26 24

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covering test or run
   * - O1
     - After a reset both integrator states are zero, so the first decision is
       an exact tie. Flipping it moves a fast code by 3 LSB, and a tie can leave
       the NAND SR latch near mid-rail and send an unknown bit to the logic.
     - serious
     - The comparator skips its first decision and the latch is preset to +1
       (port first). The ideal reference and the model use +1. The bit bridge
       switches at VDD/2.
     - comp_tie bench at four corners; tones and slow count first decisions
       that are not +1 (row tones_first_bits); ideal-reference test of the
       preset. The Icarus reset test is pending.
   * - L1
     - At x = 0.8 Vr the ideal loop meets exact ties, so the reference code is
       itself ambiguous by 2 LSB.
     - serious
     - Test tones of 0.795 FS at 2.5, 137 and 267.5 degrees, whose decisions
       after the first clear 4.8 mV in both modes.
     - Ideal-reference test of the tone margins; tones prints the smallest
       margin of each run.
   * - O2
     - The 4 LSB slow-mode limit is 3.1 mV, and the sampling lag of source and
       switch resistance into Cs alone is 3.4 mV at ss_cold.
     - serious
     - The ideal reference is fed the voltage held on Cs when p1e opens. Each
       sampling switch is held to 150 ohm. The error against the source EMF is
       printed apart.
     - tones and slow compare against held samples and print the error against
       the EMF; switch_ron bench at four corners.
   * - L2
     - Through the XSPICE bridges, sel moves after p1's edge at ff_cold, so the
       two CI pairs share charge.
     - serious
     - The logic computes its controls one clock ahead, clkgen registers them on
       p2's falling edge, and the CI select is break-before-make.
     - clkgen_timing bench (every control edge inside the gap, break-before-make
       time); tones at four corners; int1_hold bench (I and Q near +-0.3 V,
       zero net charge, 64 clocks, drift under 0.1 slow-mode LSB), run outside
       CI by `make hold` for its CPU time. Its first run missed the rows by far,
       before the select fix of R5. On the merged extracted int1 at tt it reads
       4.56 and 4.62 mV against 0.077 mV: charge still passes between the pairs
       at each swap, about 2e-4 of their difference. The plate coupling is not
       the cause; the CMFB's phase-2 gates, which open 2 ns before the select
       swaps, are (design notes 5.7). The rows stay on the pending list.
   * - L3
     - An nfet_01v8 passing 0.9 V at ss, -40 C and 1.7 V has a few mV of gate
       overdrive, so its Ron reaches tens of kilohms.
     - serious
     - Summing nodes at VCMI = 0.55 V with NMOS switches, a PMOS LVT input pair,
       and LVT transmission gates for 0.5 to 1.3 V.
     - switch_ron bench at four corners.
   * - L4
     - Two stacked PMOS VSG in one well need 1.75 V at ss and -40 C, more than
       the 1.7 V supply.
     - moderate
     - The class-AB bias never stacks two PMOS VSG in one well, and every
       current source keeps 0.15 V.
     - The headroom bench prints the headroom of each current source and the
       output quiescent current of both OTAs at every corner (rows
       int1_headroom and int2_headroom).
   * - B3
     - Two-stage settling planned at 60 degrees needs 55 ns at ss_hot.
     - serious
     - OTA1 designed for 65 degrees and 60 MHz at ss_hot.
     - int1_settle at four corners; int1_loop phase margin at four corners.
   * - O3
     - One code step at +-0.6 FS moves a two-conversion gain estimate by 0.32 %.
     - moderate
     - The mismatch bench takes offset and gain from the charge per clock.
     - mismatch bench; test of its post-processing with a 0.10 % Cs/Cd change.
   * - O4
     - Whole-circuit mismatch and faults on the longest bench take the run past
       120 minutes on two cores.
     - serious
     - Front-end mismatch bench, faults aimed at one-minute benches.
     - The CI run prints the minutes of each bench.
   * - O5
     - Excluding DC from SNDR hides an untrimmed offset.
     - minor
     - Only the image bin is excluded.
     - Not built yet: the SNDR measurement comes with the model and is on the
       pending list.
   * - B5
     - 20 pF of MIM in 0.25 pF units with a dummy ring needs about 0.02 mm2.
     - minor
     - MIM budget of 0.02 mm2.
     - Not built yet: the area comes from the int1 layout, which is on the
       pending list.
   * - R1
     - The logic changes sel_d, swap_d, rst_d and first_d just after CLK rises,
       on the edge that also makes p2 fall and clocks clkgen's flip-flops, so a
       slow p2 edge can take the next clock's value.
     - serious
     - spoqi_seq updates the four controls on CLK's falling edge, and clkgen
       applies them with its flip-flops on p2's falling edge, half a clock
       later. This replaced a first fix that captured them in clkgen on CLK's
       falling edge.
     - clkgen_timing bench with bridge-like inputs that change 0.5 to 3 ns after
       CLK falls (wrong-clock count); tones at four corners.
   * - R2
     - With the swap pair wired straight, Cs holds +0.79, -0.79, +0.79 FS, the
       reference is fed the same wrong samples, and the code error stays near
       zero.
     - serious
     - tones and slow compare every held sample with the source EMF times
       +, -, -, + at p1e opening within 4 mV.
     - Rows tones_sample_tracking and slow_sample_tracking; measurement test of
       a conversion sampled without the swap.
   * - R3
     - During reset the OTA has no feedback, so its offset drives current into
       the reset switches and leaves a differential voltage on the CI pair.
     - serious
     - In reset the selected pair is disconnected from the OTA and each plate is
       tied to its reference; sump and sumn are each tied to VCMI.
     - mismatch bench measures the u1 left by a reset and adds 2e/(M c1) to
       the offset.
   * - R4
     - The sign-off run took 611 CPU minutes (114 minutes on 8 cores), which two
       cores cannot finish within CI's 120 minutes, and the slow bench reached
       its 100-minute limit on a loaded machine.
     - serious
     - KLU in the transient decks (in the start-up bench too since design
       notes 1.14), a clkgen of 138
       transistors in place of 370 with the controls updated on CLK's falling
       edge, and bench limits for a loaded machine. ngspice lowers trtol to 1
       in any deck with XSPICE devices; the tones and slow decks restore 7 with
       `set xtrtol=7`, and their conversions start 625 ns earlier from settled
       common modes.
     - CI prints ngspice's CPU minutes for each bench and the process CPU
       minutes of each configuration.
       The lighter clkgen and KLU cut a fast-mode tone from 24 to 14 CPU
       minutes at typical; the run is still over its budget (design notes
       1.6), and a larger charge tolerance that would have met it moved codes
       at ss_cold and ss_hot. With xtrtol = 7 a tone takes about 9 CPU
       minutes at tt on the extracted int1 (sim), and one of six compared codes
       moved by 1 LSB toward the ideal (design notes 1.10). With the drawn
       int1's parallel fingers merged (design notes 5.6) the clean-clone CI run
       at d29a89e took 167.9 CPU minutes and 28.6 minutes on 8 cores, within
       the budget of 200.
   * - R5
     - Fast-mode code errors of 2 to 3 LSB followed one pattern per tone at
       every corner, and without mismatch offset_q read +4.3 mV against -0.6 mV
       on I.
     - serious
     - The output-side CI select gates kicked a charge that depends on the
       state into a summing plate that was still connected. They now open one
       delay tap after the summing-side switch.
     - Row iq_offset_difference (mismatch bench without mismatch at four
       corners, at most 1 mV); tones at four corners.
       Without mismatch the offsets differed by 0.09 to 0.58 mV with the fix
       alone, and by 0.24 to 0.75 mV at tt, ss_cold and ss_hot but 1.23 mV at
       ff_cold in the clean-clone CI run of the merged circuits, so the row is
       pending at ff_cold. The tones are within 1 LSB of the ideal at every
       corner. On the drawn int1 the first-cut order of the CI buses read
       4.68 mV at tt. With the buses in mirror order and the p and n wiring
       drawn symmetric it reads 0.43 to 0.54 mV at tt, ss_cold and ss_hot and
       0.01 mV at ff_cold (design notes 5.2), and the row is met.
   * - R6
     - The held-sample ideal kept decision margins of 1.3 to 2.9 mV, not the
       planned 4.8 mV, so a millivolt or a solver change moved codes.
     - moderate
     - Tones chosen by scripts/tone_scan.tcl for the margin left when every
       held sample moves by up to 1.5 mV: 0.795 FS at 27, 153 and 297 degrees
       (3.27 mV under every such shift, 19.9 mV for exact samples). Slow mode
       uses 0.78 FS at 135 degrees.
     - tones prints the smallest margin of each tone at each corner
       (min_margin_mv); tests of the scan.
       The held-sample margins read 7.5 mV (ff_cold) to 19.3 mV.
   * - R7
     - The kit's MIM subcircuit draws its mismatch from mult and ignores MF, so
       an array of m = 10 drew once with one unit's sigma.
     - moderate
     - Every MIM array passes mult equal to its unit count.
     - mismatch bench, 8 samples at tt.
       Offset 3 sigma -30.1 to +20.5 mV, gain error -0.148 to +0.021 %, in a
       run that also had the select fix and the settled start.
   * - R8
     - The loop benches read @m device parameters for the headroom rows, which
       an extracted, renumbered netlist does not have.
     - serious
     - The headroom and output quiescent current moved to a headroom bench that
       holds each integrator in the circuit of its loop bench at both
       common-mode set-ups. It runs on the schematics alone, in a sign-off
       configuration of its own, and the loop benches now probe only nets.
     - Rows int1_headroom and int2_headroom, from the headroom bench at four
       corners on the schematics, and int1_loop on the extracted int1.
       The smallest headroom is 0.157 V for int1 and 0.153 V for int2, both at
       ss_cold, equal to the figures the loop benches gave before the move.
   * - R9
     - Input-referred noise of 155 uV against the 100 uV stretch row, set by the
       first OTA's low-frequency noise.
     - minor
     - Folding sinks 60/3 and input pair 60/1 in OTA1, larger compensation
       capacitors.
     - noise bench at four corners.
       83.9 uV (ss_cold) to 109.0 uV (ff_cold): still missed at three corners,
       and 117 uV at tt on the extracted int1.
   * - R10
     - Conversions and the settling measurement started before the common
       modes had settled, 80 mV off at ss_hot.
     - moderate
     - CMFB refresh capacitors twice the sense capacitors, so the common modes
       settle before the first conversion. The mismatch bench starts from a
       settled operating point. The loop benches repeat every set-up at the
       clocked common modes. The tones, slow and int1_settle benches hold each
       CMFB sense node at its settled level through the operating point and
       start every CI plate at its reset level, so the reset clocks need no
       lead (design notes 1.9).
     - tones and slow print the common modes at the first sample, int1_settle
       at the measured step; loop benches at the clocked levels.
       At ff_cold u2's common mode at the first sample now reads 0.798 V
       (0 V before) on the extracted int1 (sim); it still rises to 0.822 V
       during the conversion while int2's summing nodes settle.
   * - R11
     - The sign-off run took 189.2 CPU minutes at 9699ea7, and the model bench,
       the tones bench's own parameter runs and the model fault's rerun add
       about 40 more.
     - serious
     - The model's block runs are three decks a corner (about 3 CPU minutes at
       tt and 5 at ff_cold). Cuts of today's benches and of the model's
       clocked deck were measured one deck at a time (design notes, 1.13);
       none kept its figures, so none was taken. The start-up bench runs on
       KLU with the same figures, and the tones and model benches start their
       further runs only on cores that stay idle (design notes, 1.14).
     - CI prints the CPU minutes of each bench and of each configuration, and
       their sum against the budget of 200. The clean-clone CI run at
       0d4e22b took 239.9 CPU minutes (tones 113.6, model 15.2, model fault
       11.4). With the tones bench and the parameter runs held to one ngspice
       run for every four cores, the run at 08bcc9a took 220.8 CPU minutes
       and 46.3 minutes on 8 cores. With one run at a time, and the logic
       bench and flow added, the run at abe547b took 240.6 CPU minutes and
       58.5 minutes, on a host that then ran the same deck at half its
       morning's speed (design notes, 1.13). CI now prints that deck's CPU
       time alone after the runs. The run at 3e4c699 took 217.4 CPU minutes
       and 51.6 minutes, and the deck read 26.3 s after it. The run at
       ff86e20, with the changes of 1.14, gave every figure again in 96.6
       CPU minutes and 19.7 minutes, and the deck read 19.6 s after it (about
       108 CPU minutes at the fastest reading of the deck): both parts of
       the budget are met.
   * - R12
     - The SNDR row counts the DC bin, and the model had no offset of the
       integrator path. 0.43 mV on Q alone sits 62.4 dB below the tone, as high
       as the whole quantization noise.
     - moderate
     - The model takes each channel's input-referred offset per clock and the
       state that its reset leaves from a clocked run of sh, dac and int1 with
       forced bits at each corner.
     - model bench at four corners (param_offset_i, param_offset_q,
       param_reset_i, param_reset_q); spectrum test of a -3 dBFS tone with
       0.43 mV on one channel (62.39 dB). In the CI run at 0d4e22b the
       offsets read -0.12 to +0.20 mV and the model's SNDR 60.26 to
       61.45 dB, the same at 08bcc9a.
   * - R13
     - The int1 hold drift (design review L2) stays missed at 4.56 mV against
       0.077 mV, and its effect on the product's figures was not measured.
     - moderate
     - The model carries a charge-sharing term between the two pairs, zero in
       sign-off. `make model-share` runs the specification's record at tt
       with and without the fraction that the hold bench reads.
     - make model-share, recorded in the design notes (6.4). At tt the
       record read 61.13 dB SNDR and 50.44 dB image rejection without the
       sharing and 61.04 and 50.31 dB with 2e-4 of it (model).
   * - R14
     - In int1_settle at ss_hot the swap step rings in common mode by about
       100 mV for three cycles, while settling is met.
     - minor
     - No change. The datasheet's settling plot shows both common modes.
     - The datasheet's int1 settling plot (section 8.2, `make plots` at tt on
       the extracted int1): the output common mode runs from 0.740 to
       0.975 V and the summing-node common mode from 0.394 to 0.689 V in
       phase 1, while the differential step settles in 30.68 ns.
   * - R15
     - The model follows spoqi_seq's own controls, so a logic bench that
       compares the logic with the model compares it with itself. With the
       swap one clock late, 0.795 FS at 27 deg gives code_q 169 against 359
       in fast mode, and the model's bits decimate to the same 169.
     - serious
     - The logic bench holds its own reference of the sequencing rules
       (swap, select, first, reset, the reset pair after rst_n, mode at the
       boundary) with its own decimator, and checks every code against the
       ideal code of the samples fed to the model.
     - logic bench and the planted logic fault (swap one clock late). With
       the fault the bench read 452 failures (443 control checks and 9 ideal
       codes, fast conversion 0 reading code_q 169 against 359), and 0
       without it (sim). The clean-clone CI runs at abe547b, 3e4c699 and
       ff86e20 caught the fault with the same 452 failures.
   * - R16
     - int1 runs from its extracted netlist, so a model fault patched into
       int1's schematic changes nothing that runs.
     - serious
     - The model fault enters one of dac's two n-side Cd units alone, in a
       block simulated from its schematic. By hand, 0.67 of the summing-node
       common-mode error (9 mV at tt) becomes an offset of about 6 mV in each
       channel, against 2.2 mV that takes slow-mode SNDR below 48 dB.
     - Fault on the sndr row. At tt the model bench read offsets of 5.9 and
       4.4 mV and an SNDR of 37.6 dB with the fault (sim, patched copy).
       The fault was caught in the CI runs at 0d4e22b, 08bcc9a, abe547b,
       3e4c699 and ff86e20 (32.29 dB at ss_hot in the last three).
   * - R17
     - On the plan's own figures the sign-off run would take about 230 CPU
       minutes.
     - serious
     - As R11.
     - As R11.
   * - R18
     - The circuit's codes lie within 1 LSB of the ideal, so model_agreement
       passes for a model that ignores its parameters.
     - serious
     - Own row model_fine_agreement in the tones bench: each channel's code
       corrected by the residue left in the integrators, model against
       transistors, at most 0.5 mV. The ideal reference's figure is printed
       beside it.
     - tones at four corners (model_fine_error_mv, ideal_fine_error_mv).
       In the CI runs at 0d4e22b, 08bcc9a, abe547b, 3e4c699 and ff86e20 the
       model differed from the transistors by 0.16 to 0.31 mV at tt, ss_cold
       and ss_hot and by 0.5015 mV at ff_cold, where the ideal differed by
       1.71 mV. The row is missed at ff_cold after five recorded attempts
       (design notes 6.1)
       and stands in the pending list. model_error_lsb read 0 at all four
       corners.
   * - R19
     - $dist_normal works in integers, so a kT/C deviation written in volts
       rounds to zero.
     - moderate
     - The model draws in integer nanovolts and scales.
     - Model test of a noise-only run: the per-sample rms of kT/C on Cs and
       Cd and 50 uV of OTA noise (165.4 uV planned) reads within 10 %.
   * - R20
     - With the clock stopped and the supply on, int2's output common mode
       sits at ground; at ff_cold it misses the 5 us start-up limit on
       restart.
     - minor
     - Datasheet sections 3 and 5.2 state it.
     - No bench stops the clock.
