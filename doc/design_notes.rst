===================
SPOQI design notes
===================

Each entry is a design failure met while building the modulator, with its cause
and its fix. Every figure here is from the schematic netlists. Unless an entry
names another run, it comes from `signoff sim signoff/spoqi.toml BENCH` of the
block's own bench at the corner given. The exceptions are the sweeps of bare
devices and the operating points of an OTA alone, which were scratch runs and
are not in the repository.

1 Architecture and benches
==========================

1.1 DAC summing-side plate without a reference
----------------------------------------------

The DAC port list of the plan has VCM but not VCMI. With Cd's summing-side plate
parked at VCM in phase 1, each clock moves a common-mode charge of
Cd (VSUM - VCM) into the summing nodes, and the summing-node common mode settles
near (Cs VCMI + Cd VCM) / (Cs + Cd) = 0.725 V instead of 0.55 V. The dac cell
therefore carries a vcmi port, and Cd's summing-side plate sits at VCMI in
phase 1, as Cs's does.

1.2 Test tones off their planned phase
--------------------------------------

With the source phased for samples at CLK's falling edge, the first behavioural
run of the tones bench gave codes 472/270, 113/408 and 252/56 instead of the
planned 472/273, 112/407 and 255/56, and one decision came within 1.5 mV of a
tie. The samples are taken when p1e falls, a corner-dependent delay after CLK,
and each held sample lags the EMF by the source and switch resistance into Cs.
The tones bench now measures both at its corner in a short run before the
conversions and phases the source on the result.

1.3 Slow-mode tone near a tie
-----------------------------

The 137 degree tone keeps 5.5 mV of decision margin in slow mode only at its
exact phase. A 0.1 ns tracking lag left 0.1 mV in the first behavioural run.
Slow-mode margins are far more sensitive to phase than fast-mode ones, so the
slow bench uses 0.795 FS at 220 degrees, which keeps 2.7 mV over +-0.5 degrees.

1.4 Transistor-level run time
-----------------------------

The first whole-modulator run at typical (all six cells on transistors, three
fast-mode tones in parallel) took 30 minutes of wall time and 82 CPU minutes,
against the plan's 17 CPU minutes for all three tones at one corner. Device
evaluation dominates: about 4.5 ms per Newton iteration for some 700
transistors, of which clkgen holds about 370, and about 750 time points per
clock. Loosening reltol to 2e-3 saved a quarter of the iterations but moves the
convergence tolerance of a 1 V node to 2 mV, close to a slow-mode LSB, so it
was not taken. The start-up bench was cut from 6 us to 4.5 us with a 1 ns
step limit in place of 0.2 ns, which still leaves more than 16 settled clocks
at every corner. The tones and slow runs now release rst_n at 0.52 us instead
of 1.02 us and take a 2 ns step limit in place of 0.5 ns. The first clean-clone
run still ran the spec check for 73 minutes on 8 cores, and its first attempt
timed out, because the benches' 30-minute limits had been set for an idle
machine while twelve tone runs shared eight cores. The remaining cure is fewer
devices, chiefly in clkgen, and it is still open.

1.5 Loop-bench operating point at ss_cold
-----------------------------------------

At ss_cold the int1 loop bench lost the operating point of one of its six
set-ups (phase 2, 0 V output, differential): dynamic and true gmin stepping and
source stepping all failed, and the run gave no figure. The 1e15 H servos hold
the operating point only weakly. A 1e12 ohm shunt from every node to ground
(rshunt) lets every set-up converge at every corner. It moves the phase margins
by under 2 degrees, downwards, and the loop gains by under 0.01 dB.

1.6 Sign-off run over its CPU budget
------------------------------------

A clean-clone CI run took 611 CPU minutes, three times the 200-minute budget,
so a machine with two cores could not finish within CI's 120 minutes. Each
lever below was measured on one 2.5 us whole-modulator transient at typical
(20 clocks of fast mode, the same deck each time, in scratch runs). The Newton
iterations and accepted time points come from ngspice's `rusage` and do not
depend on the machine's load. CPU times do, so each is given against a
reference run that was started alongside it.

.. list-table::
   :header-rows: 1
   :widths: 40 14 14 14 18

   * - Change
     - Iterations
     - Time points
     - CPU
     - Outcome
   * - Default solver
     - 65652
     - 12432
     - 410 s
     - reference
   * - KLU
     - 65398
     - 12422
     - 350 s
     - same states and bits, taken
   * - KLU, 5 ns step limit in place of 2 ns
     - 63307
     - 11838
     - 2 % less
     - not taken, the step limit binds almost nowhere
   * - KLU, itl4 = 40
     - 65398
     - 12422
     - same
     - no step was cut for want of convergence
   * - KLU, trtol = 20
     - 65398
     - 12422
     - same
     - the truncation error does not set the steps
   * - KLU, Gear integration
     - 87440
     - 17585
     - 1.35 times more
     - not taken
   * - KLU, device bypass
     - 64697
     - 12326
     - about 1.2 times less
     - u1 moved by up to 0.9 mV and a decision flipped, not taken
   * - KLU, reltol = 2e-3
     - 52824
     - 9529
     - 1.25 times less
     - not taken (see 1.4)
   * - KLU, lighter clkgen (370 to 138 transistors)
     - 55598
     - 10798
     - 1.8 times less
     - taken

KLU gained less here than the 1.64 of the review's slow-mode run, and it is kept
in every transient deck and out of every .noise deck.

About 90 % of the 620 time points of a clock fall in the 8 ns after each CLK
edge, at 15 to 35 ps apart, while the clkgen gates, the comparator and the
switches change state one after another. The settling parts of the two phases
need only 2 to 3 points every 5 ns. The step count therefore follows the number
of gates that switch in sequence after each edge, which is what the lighter
clkgen cuts. The remaining cost is set by the clocks simulated, so the
whole-circuit runs now start from a settled operating point with few clocks
before the first conversion.

1.7 Decision margins lost in the held samples
---------------------------------------------

The tones of 0.795 FS at 2.5, 137 and 267.5 degrees keep 5.1, 8.2 and 5.1 mV
of decision margin when the exact I and Q values are converted, but only 1.3 to
2.9 mV with the samples that the circuit held. An incremental converter's
decisions depend on where its input lies within the code bin (3.03 mV wide in
fast mode), and the held samples differ from the exact values by an offset of
about a millivolt per channel from the sampler and the source timing. Shifting
every sample of those tones by +-1.5 mV leaves 0.14 to 0.92 mV. The tones are
now chosen by scripts/tone_scan.tcl for the smallest margin under such shifts
(offsets per channel, offsets that follow the swap polarity, and seeded random
errors, each up to 1.5 mV): 0.795 FS at 27, 153 and 297 degrees keep 19.9 mV
with exact samples and 3.27 mV under every shift, the most that any fast-mode
tone keeps. With the samples held at typical they kept 16.4 to 19.0 mV and the
codes came within 1 LSB of the ideal (`signoff sim signoff/spoqi.toml tones
--corner tt` on the first-landing circuit). The slow-mode tone is 0.78 FS at 135
degrees, which keeps 2.06 mV under shifts of 0.4 mV (the old 220 degree tone
kept 0.15 mV).

2 Integrators
=============

2.1 CMFB with positive feedback
-------------------------------

A capacitively sensed CMFB that drives a first-stage gate closes a positive
loop, because the path from first-stage current to the output common mode is
non-inverting. An NMOS-to-PMOS mirror now inverts the correction before it
reaches the top PMOS sources.

2.2 CMFB reference stuck at ground
----------------------------------

The reference branch of the CMFB had two NMOS sinks and no source, so cmref sat
at 0 V. One of the two devices is now a PMOS source.

2.3 Cascodes in triode
----------------------

The PMOS cascode bias diode (W/L 0.5) needed 1.65 V of VSG, which put the
cascodes in triode. It is now 3/1.5. At ss_hot the long-L NMOS cascode bias
drifted against the output NMOS VGS and pushed the cascodes out of
saturation; the sinks and cascodes were widened for a lower VDSAT and the
cascode bias diode moved to L = 2.

2.4 Class-AB bias headroom
--------------------------

The sink under the two stacked PMOS diodes of the class-AB bias had 0.116 V
above VDSAT at ss_cold, under the 0.15 V budget. The output and floating PMOS
and their replicas were widened for a lower VSG, and the floating replica keeps
a well of its own. The margin is now 0.20 V.

2.5 Output common-mode error
----------------------------

Mirror errors from unequal VDS left the CMFB absorbing up to 8 uA, which moved
the output common mode by up to 46 mV. Cascoded mirror inputs and matched
mirror devices brought it to -13.5 mV at typical; ff_cold still reads -51 mV.
Widening the mirror instead cost 6 degrees of common-mode phase margin at
ss_hot and was not kept.

2.6 Output transmission gates near threshold
---------------------------------------------

With N 10 / P 20 um the output-side select gate read 782 ohm at ss_cold and
0.9 V, where both devices sit near threshold. The gates were enlarged to keep
Ron x CI under 0.5 ns.

2.7 Pair reconnected after a reset
----------------------------------

The select of a pair was held off only while rst and p2 were both high. After a
reset clock p2 falls before clkgen has cleared rst and changed sel, so for about
2 ns the pair that had just been reset was joined again to an OTA that had run
open loop during the reset. The summing-node common mode fell to -0.28 V and
the pair kept an error of -8.7 mV; the mismatch bench read offsets of -5.4 mV
(I) and +6.8 mV (Q) without mismatch. The select is now held off from p1's fall
to the end of a reset clock (rst and not p1), and the reset ties still act in
phase 2 only. The error left after a reset fell to 0.01 mV (I) and -0.54 mV (Q).

3 Sample-and-hold and DAC
=========================

3.1 Switch resistance with the series resistance of the kit
-----------------------------------------------------------

NMOS switches of 10 um read 130 ohm at typical in the cell where a sweep of the
bare device had promised 116 ohm, because the sweep left out the kit's drain and
source series resistance. They are now 16 um; 14 um left 143 ohm at ss_hot.

3.2 Mismatch bench leaking state into the drift term
----------------------------------------------------

The first forced-bit pattern (+, +, -, -) drove u1 to -0.34 V, and the OTA's
state-dependent errors then showed up as drift. The pattern is now +, -, -, +,
which keeps u1 within 0.25 V.

3.3 Phase-2 noise taken across the switches
--------------------------------------------

The integration-phase noise first read 369 uV, because it was taken between outp
and sump and so included the select switches' thermal noise up to very high
frequency. It is now taken across int1's CI plates (151 uV).

4 Comparator and clock generator
================================

4.1 Comparator hysteresis
-------------------------

With the NAND SR latch tied straight to the StrongARM outputs the trip point
moved by about 10 mV with the previous decision, because the loaded NAND input
slowed its own opposite node. Small inverters now isolate the StrongARM nodes,
and the latch is a NOR latch. The offset is under 0.14 mV at every corner.

4.2 Delay line spread over corners
----------------------------------

Delay lines loaded with MIM capacitors spread 2.35 times between ff_cold and
ss_hot, because the MIM corner adds to the transistor corner, so no 3 to 6 ns
gap fitted. Loading them with MOS gates cut the spread to about 1.7 times, since
the thinner ff oxide adds capacitance where the transistors are faster.

4.3 Control edges too close to p2's fall
----------------------------------------

With the apply flip-flops clocked from p2's pin the control edges came 0.4 ns
after p2 fell at typical, under the 0.5 ns margin. They are now clocked from the
first tap of the gap delay line (1.05 ns at ff_cold).

4.4 Short break-before-make and gap after driver resizing
---------------------------------------------------------

The sel/selb break was 0.51 ns at ff_cold; larger delay loads give 0.58 ns.
Resizing the drivers for the drawn switch loads shortened the gap, because the
driver delay is part of it, and the gap line was retuned. About 0.3 ns of margin
is left at ff_cold and 0.1 ns at ss_hot.
