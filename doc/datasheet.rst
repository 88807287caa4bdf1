.. ==============================================================================
.. datasheet.rst -- SPOQI datasheet, both speeds
.. ==============================================================================

=================
SPOQI datasheet
=================

1 Description
=============

SPOQI is a complex incremental sigma-delta ADC for the low-IF receiver of a
narrowband radio on SKY130. A 2 MHz real IF is sampled at 8 MHz, so
consecutive samples alternate between the I and Q components, and one fully
differential switched-capacitor loop converts both. The sample-and-hold swaps
the input polarity in the pattern +, -, -, + and each integrator holds one
capacitor pair per channel, selected on alternate clocks. Each channel is thus
a second-order lowpass incremental modulator of its baseband signal. The two
channels share every OTA, the comparator, the input capacitors and the DAC
capacitors, so their gains match. The sequencer spoqi_seq resets the
integrators for each conversion, drives the select and swap controls and
decimates each channel's bits into a 12-bit code.

The block diagram is shown below.

::

     inp/inn --[ sh ]--Cs--+--[ int1 ]--u1--+--[ int2 ]--u2--+
     (100 ohm)   ^ swap    |    ^ sel, rst  |    ^ sel, rst  |
                 |         +--Cd--[ dac ]   +---------------[ comp ]--q--+
                 |                   ^ q, qb                     ^ first  |
     clk --[ clkgen ]-- p1, p1e, p2, latch, sel, swap, rst, first         |
               ^ sel_d, swap_d, rst_d, first_d                            |
     clk, mode, rst_n --[ spoqi_seq ]-------------------------------------+
                              \-- code_i[11:0], code_q[11:0], valid

The analog path holds six cells: the sampler sh (Cs = 0.5 pF per side), the
integrators int1 and int2, each with a two-stage class-AB OTA and a
switched-capacitor CMFB, the StrongARM comparator comp with its SR latch, the
1-bit DAC dac (Cd = 0.5 pF per side) and the clock generator clkgen. int1 is
drawn in Magic and passes DRC and LVS. The other cells are schematics with
estimated wire loads.

2 Pins
======

2.1 Modulator
-------------

The modulator subcircuit has the following ports.

==============  =========  ==========================================================
Port            Direction  Description
==============  =========  ==========================================================
inp, inn        in         IF input, common mode 0.9 V, +-0.8 V differential full scale
clk             in         8 MHz clock, phase 1 while high
rst_n           in         active-low reset, followed by one reset clock pair
mode            in         1 for fast mode (M = 32), 0 for slow mode (M = 64)
vcm, vcmi       in         0.9 V and 0.55 V common-mode references
refp, refn      in         1.3 V and 0.5 V DAC references
ibias1, ibias2  in         10 uA into each integrator
vdd, vss        supply     1.7 to 1.95 V
==============  =========  ==========================================================

2.2 Sequencer
-------------

The codes leave the sequencer spoqi_seq, whose ports are listed below. Its
comparator input is named bit_in, since bit is a SystemVerilog keyword.

==============================  =========  ==================================================
Port                            Direction  Description
==============================  =========  ==================================================
clk, rst_n, mode                in         as on the modulator
bit_in                          in         comparator output q, sampled on the rising clock edge
sel_d, swap_d, rst_d, first_d   out        controls for the next clock, updated on the falling
                                           clock edge and applied by clkgen on p2's fall
code_i, code_q                  out        12-bit codes, 0 to M(M + 1)/2
valid                           out        one-clock pulse with each new pair of codes
==============================  =========  ==================================================

3 Operating conditions
======================

The conditions below apply in every run of this datasheet. The references, the
bias currents and the clock come from the testbench and are the same at every
corner.

===============  =============================================================
Quantity         Condition
===============  =============================================================
Supply           1.7 to 1.95 V on vdd
Temperature      -40 to 85 C
References       VCM 0.9 V, VCMI 0.55 V, REFP 1.3 V, REFN 0.5 V, each through
                 10 ohm with 100 pF decoupling
Bias             10 uA into ibias1 and into ibias2
Clock            8 MHz, 0.5 ns edges through 50 ohm
Input            2 MHz IF, 0.9 V common mode, 100 ohm source impedance per side
Full scale       +-0.8 V differential
===============  =============================================================

After the clock has been stopped with the supply on, int2's output common mode
can sit at ground, and at ff_cold it fails to settle within the 5 us start-up
limit after the clock restarts.

The four corners of the sign-off runs are listed below. Passives set the
resistor and capacitor corners of the PDK.

=========  =======  ======  ===========  ========
Corner     Process  Supply  Temperature  Passives
=========  =======  ======  ===========  ========
tt         tt       1.8 V   27 C         typical
ss_cold    ss       1.7 V   -40 C        high
ss_hot     ss       1.7 V   85 C         high
ff_cold    ff       1.95 V  -40 C        low
=========  =======  ======  ===========  ========

4 Speeds
========

The mode pin selects M, the number of clocks that each channel takes per
conversion. A conversion lasts 2M clocks and yields one pair of codes D, each
read as x = 0.8 V (2D/N - 1) with N = M(M + 1)/2 levels. Mode is taken at a
conversion boundary, so a change never yields a mixed conversion. The two
speeds compare as follows.

=================================  ===================  ===================
Quantity                           Slow (mode = 0)      Fast (mode = 1)
=================================  ===================  ===================
Clocks per channel M               64                   32
Conversion time                    16 us                8 us
Output rate, complex               62.5 kS/s            125 kS/s
Levels N                           2080                 528
LSB, 1.6 V / N                     0.769 mV             3.03 mV
Supply power at tt                 0.996 mW             0.997 mW
Model SNDR, worst corner           60.26 dB (ff_cold)   49.20 dB (ss_hot)
Model image rejection, worst       50.19 dB (ff_cold)   44.23 dB (ff_cold)
=================================  ===================  ===================

The power and model figures come from the clean-clone CI run at ff86e20
(section 5). The model records of both speeds hold the specification's
-3 dBFS tone, 127 cycles in 1024 conversions, which is 7.75 kHz above 2 MHz in
slow mode and 15.5 kHz in fast mode. Only the slow record is gated by a row.
The model on the ideal parameters of tests/cases/model_ideal.txt, with the same
records and seed, reads 62.19 dB and 50.38 dB in slow mode and 49.18 dB and
44.32 dB in fast mode (a run through scripts/model.tcl outside sign-off). Fast
mode is thus limited by its quantization and by the one-clock offset between
I and Q samples, not by the circuit.

5 Electrical characteristics
============================

5.1 Runs and netlists
---------------------

Each figure names its run, using the names below.

===============  ==============================================================
Name             Run
===============  ==============================================================
CI               the clean-clone CI run at commit ff86e20 (`make signoff` on
                 the three configurations)
sim              `signoff sim signoff/spoqi.toml BENCH --corner tt` of one bench
make plots       the same at tt for int1_settle, int1_loop and model, then the
                 plot script
make crossed     the thirteen crossed corners, outside CI
make hold        the int1 hold bench, outside CI
make area        device areas from the schematic netlists
===============  ==============================================================

The Netlist column of the tables names what ran. "int1 extracted, merged" is
Magic's extracted netlist of int1 (capacitance only) with each group of
parallel fingers and MIM units written as one device of m units, with every
other cell from its schematic. "int1 extracted, Magic" is Magic's netlist as it
is. "schematic" means schematics throughout. A row marked "model" comes from
the real-number model, whose parameters are taken from block runs on the named
netlists at the same corner, and "model vs" rows compare the model with the
transistors.

Note that spec/values.csv of signoff/spoqi.toml reads schematic in its netlist
column on every row, also where the bench ran int1's extracted netlist. The
Netlist column is therefore read from each bench folder's cells.spice, and it
agrees with the run's note lines, which list every cell simulated from its
schematic netlist.

5.2 Tables at each corner
-------------------------

The tables below hold one column per corner and a worst column. The worst
value is the smallest of a row with a lower limit, the largest of a row with an
upper limit, and the one nearest either limit of a row with both. A row gated
at typical alone reads n/a at the other corners, and a row whose bench is not
built reads not yet run. Stretch rows gate nothing. `make datasheet` remakes
the tables from build/signoff/\*/spec/values.csv.

.. include:: datasheet_tables.rst

The startup row and the own row startup_settled_tail come from a 1 us ramp of
the supply, the references and the bias currents, with the clock running
through the ramp. The startup row is timed from the start of the ramp.

5.3 Figures outside CI
----------------------

The figures below come from runs outside CI on the same netlists.

==========================  ======================================  ==============  ============  ======================
Figure                      Value                                   Limit           Run           Netlist
==========================  ======================================  ==============  ============  ======================
int1 loop gain, crossed     57.7 dB at ff, 85 C, 1.7 V, low         min 60 dB       make crossed  int1 extracted, merged
                            passives (58.0 dB with high passives)
int1 phase margin, crossed  63.9 deg, CM 62.1 deg                   min 55 deg      make crossed  int1 extracted, merged
int2 loop, crossed          62.6 dB, 76.3 deg, CM 66.7 deg          min 60 dB, 55   make crossed  schematic
                                                                    deg
int1 hold over 64 clocks    4.56 mV (I), 4.62 mV (Q) at tt          max 0.077 mV    make hold     int1 extracted, merged
==========================  ======================================  ==============  ============  ======================

6 Power and area
================

6.1 Supply power
----------------

Supply power is the average of the vdd supply over one conversion of the
whole modulator, with the sequencer in the transient. It includes the two
10 uA bias currents, which the testbench draws from vdd. The power of the
references is not included and reads 0.9 uW in the same run.

=====  ============  =========  ================================  ======================
Mode   Power at tt   Limit      Run                               Netlist
=====  ============  =========  ================================  ======================
slow   0.996 mW      max 2.5    CI, slow bench                    int1 extracted, merged
fast   0.997 mW      none       CI, tones bench, fast_power_mw    int1 extracted, merged
=====  ============  =========  ================================  ======================

The fast-mode figure is the largest of the tones bench's three conversions at
each corner and gates no row. It reads 0.856 mW at ss_cold and 1.171 mW at
ff_cold (section 5.2).

6.2 Area
--------

int1 is drawn as 250 x 285 um (71,250 um2). The other cells are not drawn, and
their areas are estimates. Each cell's device area (MIM w x l per unit, and
each transistor's width times its gate length plus the 0.29 um source and
drain strips of each finger) is scaled by 8.71, the ratio of int1's drawn area
to its own device area. The estimates are listed below (`make area`).

======  ===============  ================  ===================
Cell    Device area um2  Area um2          Basis
======  ===============  ================  ===================
int1    8,179            71,250            drawn
int2    4,085            35,600            estimate
sh      1,239            10,800            estimate
dac     860              7,490             estimate
clkgen  534              4,650             estimate
comp    43               380               estimate
Total                    130,100           estimate
======  ===============  ================  ===================

int1 is dominated by its MIM array, so the factor may overstate the cells of
transistors alone (comp and clkgen). The sequencer spoqi_seq is not part of the
total. In the flow bench of the CI run it synthesised to 385 sky130hd cells of
3,976 um2, and it was placed and routed in a die of 117 x 117 um
(13,700 um2) at 30 % core utilisation, a size that the flow chose and that no
floorplan of the product has fixed.

7 Offset, gain error and noise
==============================

7.1 Untrimmed offset and gain error
-----------------------------------

SPOQI has no trim. The mismatch bench clocks sh, dac and int1 with forced
decisions and fits each channel's input step, DAC step and drift, which give the
input-referred offset and the gain error in fast mode. The CI run drew 8
fixed-seed mismatch samples at tt, and the limits below are the mean plus and
minus three standard deviations.

===========  ===============  =========  ======================  ===================  ======================
Figure       Mean             Sigma      3 sigma range           Run                  Netlist
===========  ===============  =========  ======================  ===================  ======================
Offset       -0.84 mV         6.17 mV    -19.34 to +17.66 mV     CI, mismatch, tt     int1 extracted, merged
Gain error   +0.194 %         0.072 %    -0.023 to +0.411 %      CI, mismatch, tt     int1 extracted, merged
===========  ===============  =========  ======================  ===================  ======================

The I and Q offsets of each sample differ by at most 0.91 mV, because the two
channels share the whole path. Without mismatch the difference reads 0.21 to
0.46 mV over the four corners (row iq_offset_difference).

7.2 Offset in a receiver without a DC notch
-------------------------------------------

An offset adds a DC term to both channels, which lands in the complex spectrum
at DC, away from the tone and from its image. The model's SNDR row excludes
only the image bin, so the DC bin counts as noise. Its model takes each
channel's systematic offset from a clocked block run at its corner, but no
mismatch, so the row excludes the untrimmed offset of section 7.1.

With an offset o on both channels, the DC bin holds 2 o^2 against 0.321 V^2 for
the -3 dBFS complex tone. Added to the model's own noise at tt (61.13 dB), an
offset at the 3 sigma limit (19.3 mV) takes SNDR to 26.3 dB, and one of 1 sigma
(6.2 mV) to 36.2 dB (arithmetic on the CI figures). SNDR stays at 48 dB or
more only for offsets under about 1.5 mV on each channel.

A receiver must therefore remove the DC term of each channel before it
measures or uses the signal. A DC notch on the codes of each channel costs
nothing at the specification's tone, which sits 7.75 kHz (slow) or 15.5 kHz
(fast) from DC. Where a notch cannot be used, each channel's offset must be
measured with the input at its common mode and subtracted from every code.

7.3 Input-referred noise
------------------------

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the input-referred noise is an estimate. The noise bench adds the
.noise results of the sampling and integration phases, averaged over a slow
conversion, to the sampled kT/C of Cs and Cd. The model draws the same terms as
seeded noise, so its SNDR includes them.

=======  =======  =======  =======  =================  ========  ======================
tt       ss_cold  ss_hot   ff_cold  Stretch limit      Run       Netlist
=======  =======  =======  =======  =================  ========  ======================
115.7    90.75    112.3    117.4    max 100 uV rms     CI        int1 extracted, merged
=======  =======  =======  =======  =================  ========  ======================

The stretch row is missed at tt, ss_hot and ff_cold. The worst estimate,
117.4 uV rms, is 0.15 LSB in slow mode.

8 Plots
=======

8.1 Model spectra
-----------------

Both records come from the model bench at tt (make plots), with parameters from
block runs on int1 extracted, merged. The run read 61.13 dB SNDR and 50.44 dB
image rejection in slow mode and 49.22 dB and 44.44 dB in fast mode, the
figures of the CI run at tt.

.. figure:: spectrum_slow.png
   :width: 800

   Model spectrum, slow mode, tt. The DC bin holds the systematic offsets.

.. figure:: spectrum_fast.png
   :width: 800

   Model spectrum, fast mode, tt, the same kind of record.

8.2 int1 settling
-----------------

The swap step of int1_settle (make plots, tt, int1 extracted, merged) steps the
differential output by 0.8 V in phase 1 and settles to 0.1 % in 30.68 ns, as in
the CI run. The lower panel shows the output and summing-node common modes. At
ss_hot the output common mode swings by about 100 mV for three cycles of about
6.5 ns, and the summing-node common mode reaches 0.43 V (CI run at 9699ea7,
design review, R14), although the common-mode phase margin reads 68 deg.

.. figure:: int1_settling.png
   :width: 800

   int1 swap step at tt with both common modes.

8.3 int1 loop gain and phase
----------------------------

int1_loop (make plots, tt, int1 extracted, merged) breaks the differential and
common-mode loops with a Tian probe. The curves are those of the clocked
set-up with the output at mid-scale, in both phases. The worst figures of the
bench at tt (77.17 dB, 76.50 deg and CM 69.09 deg) are those of the CI run.

.. figure:: int1_loop.png
   :width: 800

   int1 loop gain and phase at tt, differential and common mode.

8.4 Drawn int1
--------------

The picture is made from the drawn layout by `make layout-png`.

.. figure:: int1_layout.png
   :width: 600

   int1 as drawn, 250 x 285 um.

9 Pending rows
==============

Every row of the specification is built. The rows below are not met, and each
stands in the sign-off pending list with its best figure.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - Row
     - Best figure
     - Reason
   * - model_fine_agreement (own row, max 0.5 mV)
     - 0.5015 mV at ff_cold (CI), 0.16 to 0.31 mV at the other corners
     - Five attempts are recorded in the design notes, section 6.1. At
       ff_cold the forced-bit block run's offsets differ from the whole
       circuit's by -0.33 mV on I and +0.22 mV on Q, and the cause is not found.
   * - int1 hold over 64 clocks (max 0.077 mV)
     - 4.56 mV (I) and 4.62 mV (Q) at tt, 8.13 and 7.84 mV with the levels
       exchanged (make hold)
     - Charge of about 2e-4 of the state difference passes between the CI
       pairs at each swap, through the CMFB's phase-2 gates (design notes,
       section 5.7). In the model it costs about 0.1 dB of SNDR and image
       rejection (make model-share, design notes, section 6.4).
   * - int1 loop gain at the crossed corners (min 60 dB)
     - 57.7 dB at ff, 85 C, 1.7 V, low passives (make crossed)
     - Longer output cascodes in OTA1 are the mend and are not made.
   * - Input-referred noise (stretch, max 100 uV)
     - 117.4 uV at ff_cold (CI)
     - A stretch row gates nothing. The OTA's thermal noise, set by the
       compensation capacitance, dominates (design notes, section 2.9).
