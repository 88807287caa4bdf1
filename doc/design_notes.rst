===================
SPOQI design notes
===================

Each entry is a design failure met while building the modulator, with its cause
and its fix.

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
