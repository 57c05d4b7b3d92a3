Comparator chain
================

Each comparator is a resistively loaded NMOS preamplifier, a 5-bit current-steering trim DAC on the
preamplifier outputs and a StrongARM latch with hold latches on its outputs. ``cmp_pair`` holds two
comparators on the same top plates, A with the positive fixed branch and B with the negative one, and a
transistor arbiter that tells which latch decided first. The leaf cells are xschem schematics in
``cells/`` and the two levels above them are hand-written SPICE in ``spice/``.

In moderate mode the preamplifier runs 10 uA at a gain of 4. In low-noise mode it runs 40 uA with a second
load in parallel, for a gain of about 7. The tail currents come from the constant-gm bias, so the input
pair's gm follows 1/R of its res_high_po resistor, and the trim unit is VREF across the same resistor type.
One trim step is therefore 1.2 mV at the comparator input at every corner and in both modes.

Cells
-----

============== ========================================================================== ============
Cell           Ports                                                                      Source
============== ========================================================================== ============
``preamp``     inp inn outp outn ibias mod ln VDD VSS                                      schematic
``trim_dac``   outp outn code4 code3 code2 code1 code0 half shiftp shiftn iref mod ln      schematic
               VDD VSS
``strongarm``  clk inp inn outp outn done VDD VSS                                          schematic
``race``       done_a done_b winb VDD VSS                                                  schematic
``comparator`` inp inn clk outp outn done ibias iref code4 code3 code2 code1 code0 half    SPICE
               shiftp shiftn mod ln VDD VSS
``cmp_pair``   inp inn latch_a latch_b mod_a ln_a mod_b ln_b shift_a shift_b half_a        SPICE
               half_b code_a[4:0] code_b[4:0] ibias_a ibias_b iref_a iref_b da db winb
               done_a done_b VDD VSS
============== ========================================================================== ============

``outp`` of a comparator is its decision d, 1 when v(inp) - v(inn) is above its threshold. ``done`` is
high once the StrongARM has decided and low while it resets. ``winb`` is 1 when ``done_b`` rose first and
holds until the next race. Both mode inputs low turn a comparator off.

========= ======= ============================ ===================================================
mod       ln      Preamplifier                 Trim DAC
========= ======= ============================ ===================================================
0         0       off, no current              off, the unit gates are held on their line
1         0       moderate, 10 uA, gain 4      buses to the outputs through a 0.27 divider
x         1       low-noise, 40 uA, gain 7     buses straight to the outputs
========= ======= ============================ ===================================================

Preamplifier
------------

The input pair is nfet_01v8_lvt, W = 100 um in 10 fingers, L = 0.5 um. It works in weak inversion
(gm/ID of about 25 in moderate mode and 23 in low-noise mode at tt). The low threshold keeps the tail node
at 0.34 V or more with 0.9 V inputs at ss_cold. The loads are res_high_po, 0.69 um wide, 87 um long for
the moderate load and 58 um for the second load, which a 2 um PMOS switches in. The tail is a mirror of
2.5 uA units (W = 4 um, L = 1 um) fed by ``ibias`` into its own diode, with four units in moderate mode
and sixteen in low-noise mode. The groups are switched in their drains, so a mode change disturbs the bias
line only by the channel charge of the group. The line settles in about 10 ns.

Trim DAC
--------

The unit cell is nfet_01v8, W = 0.42 um, L = 12 um, at 300 nA. Its gm/ID is 5.3 to 6.7 over the corners,
so the kit's threshold mismatch gives a unit sigma of about 1 %. ``iref`` feeds a diode of eight units.
``code4`` and ``code3`` are decoded to three thermometer segments of eight units, and ``code2`` to ``code0``
steer 4, 2 and 1 unit. Every segment is made of whole units, so all cells share the same narrow-width
error. A steered unit goes to ``busp`` (threshold up) or ``busn`` (threshold down), and code 31 puts
31 units on ``busp``, which is +18.6 mV. One more unit goes to ``busn`` while ``half`` is high and is
dumped to VDD otherwise, so ``half`` moves the threshold down by exactly half a step, and code 16 with
``half`` high is the untrimmed centre. The fixed branches are 14 units each, in one short device
(W = 0.64 um, L = 1 um), and steer to ``busp`` (``shiftp``) or ``busn`` (``shiftn``).

Each segment steers through a pair of nfet_01v8 switches, W = 1 um and L = 0.5 um. The switch that is on
works as a cascode, so the segment's source node sits one gate-source voltage below the code level, and it
moves by the threshold difference of the pair whenever the segment changes bus, slewed by the unit current.
At minimum size (0.42/0.15 um) that difference has about 80 mV sigma by the kit's mismatch formula
(computed from its parameters), and in a rerun of a calibration deck of the clean-clone run on commit
e05bdd0 (extracted pair, tt, seed 5) a one-unit step settled with a time constant near 10 ns, which biased
the calibration's trials (document Design failures, section Calibrated offset on the extracted pair). At
1/0.5 um the formula gives about 10 mV sigma.

The units run at the low-noise current in both modes. In low-noise mode the buses reach the outputs
directly. In moderate mode each bus reaches its output through a res_high_po divider, r_a from VDD to the
tap and r_b from the tap to the output, which passes r_a / (r_a + r_b) = 0.27 of the bus current whatever
the load. That ratio is the moderate over low-noise gm of the input pair, so the step is the same in both
modes without switching any current source. The bus switches are pfet_01v8_lvt, because the buses sit at
0.9 to 1.7 V.

When the comparator is off, an LVT switch isolates the unit gates from the diode and the buses open. The
units then collapse and their channel charge moves the isolated line down, and when they are enabled again
the same charge brings it back. Without the switch the mirror took about 70 ns to recover from this kick,
which is most of the 125 ns between B's enable at f10 and its first race.

StrongARM and hold latches
--------------------------

The input pair is 6/0.3 um and the cross-coupled pairs are at minimum length (NMOS 2 um, PMOS 3 um).
With 0.3 um cross-coupled devices the drain nodes dwelt near 0.7 V for 2 ns at ss_cold before regenerating.
``x`` and ``y`` each drive one inverter with a low switching point, so their common-mode fall before
regeneration does not raise ``done``. ``done`` is taken from these inverters, before the hold latches.
Each output has its own NOR latch, set by its side and cleared by the other. The NOR that holds the
inverted state has a strong pull-up and a weak pull-down, so both outputs come up low with the supply
and stay low until the first decision. A DC operating point can still find either state.

Race
----

Two cross-coupled NAND2 gates form the mutual-exclusion element. ``na`` falls when ``done_a`` rises first
and ``nb`` when ``done_b`` does. Each of the two nodes drives only the other NAND gate and its own
metastability filter, a PMOS from the other node and an NMOS to VSS, both gated by the node itself. The
grant ``ga`` therefore rises only once ``nb`` is a threshold above ``na`` (``gb`` likewise), and both grants
stay low while the pair is metastable. A NOR set-reset latch on the grants holds ``winb``. It is set by
``gb``, cleared by ``ga`` and holds while both DONE signals are low. Because the latch hangs on the grants,
its state does not load ``na`` and ``nb``, and the previous winner moved the tie by 0.03 ps on the schematic
at tt (0.84 um pull-downs on both sides, ``winb`` holding A or B before the race).

The NAND pull-downs are 1.68 um wide, so that the race resolves quickly against the wiring of ``na`` and
``nb``. A's pull-downs are 1.74 um, which gives a tie to A by about 2 ps on the drawn pair. The arbiter
must capture B whenever B's DONE leads A's by more than 10 ps (row ``race_window``), and the converter
benches count a closer race as a tie. In the drawing the arbiter is one group in the middle of the pair
(document Comparator pair layout, section Matching).

``race_window`` finds the lead that each side needs. Both comparators run in moderate mode at the
untrimmed centre with their fixed branches, as in a race, in the bench fixture (section Bench fixture)
behind a floating 1 kOhm source, with the same race edge on both latch clocks. The input difference sets
each comparator's overdrive against its own threshold and so moves the two decisions against each other. A bisection of 12 steps over -2 to 16 mV
of input difference finds where the captured side changes, and the leads are measured at the two ends of
its last interval, at the pair's ports ``done_a`` and ``done_b`` and at half the supply, as adc_levels
measures them. Before each race the bench clocks B alone and then A alone and waits 15 ns. Both hold
latches then hold the decision that the race repeats and ``winb`` holds A, which B must overturn. The
operating point alone would leave the latches as the previous trial left them. Breakpoints every 5 ps
hold the time step through the decisions, because a 50 ps limit moved the tie by 2 ps on the schematic.

Figures from ``signoff sim signoff/sar_adc.toml race_window --corner CORNER`` on the tree of commit
b81d743, on the extracted pair (with ``--schematic`` on the schematic), with the bias cell from its
schematic and no mismatch:

==================================== ========= ========= ========= =========
Figure                               tt        ss_cold   ss_hot    ff_hot
==================================== ========= ========= ========= =========
lead B needs, extracted (ps)         2.016     2.506     3.061     1.955
lead A needs, extracted (ps)         -1.979    -2.454    -3.005    -1.926
lead B needs, schematic (ps)         0.781     0.802     1.150     0.892
lead A needs, schematic (ps)         -0.741    -0.748    -1.086    -0.861
bench CPU, extracted (s)             231       238       258       247
==================================== ========= ========= ========= =========

A negative lead means that the side wins while its DONE is that much late. The arbiter's window with
mismatch was not simulated. With the revised arbiter on the tree of commit b81d743,
``signoff sim signoff/sar_adc.toml cmp_decide race_threshold trim_step --corner tt -j 2`` on the extracted
pair gave a moderate decision of 1.125 ns (low-noise 1.107 ns), threshold changes in the first race of
0.239 LSB for A and 0.159 LSB for B, a half-step ratio of 0.5025 and a trim range of 21.11 mV, against
1.103 ns, 0.241 and 0.162 LSB, 0.503 and 21.11 mV in the clean-clone run on commit 6962d72. The other
corners of these benches were not rerun.

The first cut of the arbiter, with the set-reset latch on ``na`` and ``nb`` and a 1.26 um A pull-down
against 0.84 um, needed 13.6 ps at tt on the schematic and 29.3 ps on the extraction in the same bench
(document Design failures, section Arbiter biased towards A on the drawn pair).

Bench fixture
-------------

The comparator benches (cmp_decide, cmp_noise, trim_step, strongarm_hold, race_threshold, race_window and
the pair's own pair_decide) share one fixture, the SPICE include ``benches/comparator_fixture.inc``. A deck
includes the sign-off header and netlist, the kit's ``sky130_fd_sc_hd`` cells and then the fixture, and sets
the parameters ``source_ohm`` and ``common_ohm`` before it. The fixture contains the supply, VREF behind
10 ohm, the bias cell with 2 pF on ``vcm``, the top plates and ``cmp_pair`` with its loads. Each top plate
node (``sp``, ``sn``) is held at 0.9 V through ``common_ohm`` and reaches the pair's input through
``source_ohm``, and each input carries the array's 5.5 pF to ground. Each latch clock passes 200 ohm and a kit
``clkbuf_4`` before it reaches the pair (``latch_a``, ``latch_b``), and ``da``, ``db`` and ``winb`` drive
kit ``buf_1`` cells as the controller's input buffers do. The pair's ground returns through the 0 V source
``vpair_ground``, so a deck can read the pair's current as ``i(vpair_ground)``.

The deck keeps its title, its own sources and its analyses. It drives these nodes:

==================================== ===================================================================
Node                                 Driven by the deck
==================================== ===================================================================
``sp``, ``sn``                       the input, a differential source between them or a source on each
``clk_a_source``, ``clk_b_source``   the latch clocks, ahead of the 200 ohm resistors and clock buffers
``mod_a`` to ``code_b0``             the 18 controls, through resistors, buffers or directly
==================================== ===================================================================

================ ============ ============ ===============================================================
Bench            source_ohm   common_ohm   Input and clocks
================ ============ ============ ===============================================================
cmp_decide       1 kOhm       1 MOhm       one differential source, both clocks pulsed
pair_decide      1 kOhm       1 MOhm       as cmp_decide, with the bias cell from its schematic netlist
race_window      1 kOhm       1 MOhm       one differential source, both clocks on the same race edge
race_threshold   1 kOhm       1 MOhm       two differential sources in series (steady threshold and
                                           search), the converter's clock and control sequence
trim_step        1 kOhm       1 MOhm       one differential source, both clocks held low
cmp_noise        1 mOhm       1 GOhm       one differential source, B's clock held low
strongarm_hold   300 ohm      1 MOhm       each top plate driven single-ended, both buffers fed by one
                                           clock source
================ ============ ============ ===============================================================

cmp_noise holds the plates through 1 GOhm so that the kT/C band of the 5.5 pF lies below the 1 kHz start
of its noise integral. Its 1 mOhm stands for no series resistor, because ngspice replaces a zero resistance
by 1e-12 ohm.

The move to the shared fixture was checked at tt with
``signoff sim signoff/sar_adc.toml BENCH --corner tt -j 2`` (``signoff/cmp_pair.toml`` for pair_decide) on
the tree of commit f844aed and on the tree that moved the benches onto the fixture (commit f66d038 of an
earlier session, which did not land; the same bench changes landed in commit b589a0a). Every
run had the extracted pair and the bias cell from its schematic, without mismatch. The other corners were not
rerun.

==================================== ========= ========= ===================
Figure at tt                         before    after     Bench
==================================== ========= ========= ===================
moderate decision, 25 uV (ns)        1.1245    1.1246    cmp_decide
low-noise decision, 25 uV (ns)       1.1068    1.1066    cmp_decide
moderate threshold of A (mV)         -1.189    -1.1892   cmp_decide
low-noise noise (mV rms)             0.1689    0.1689    cmp_noise
V_DS - 4 U_T, worst code (mV)        973.22    973.28    cmp_noise
half step over mid step              0.5025    0.5025    trim_step
range, worst side (mV)               21.112    21.112    trim_step
output hold after clock fall (ns)    18.674    18.646    strongarm_hold
threshold change in race, A (LSB)    0.2406    0.2406    race_threshold
threshold change in race, B (LSB)    0.1615    0.1615    race_threshold
lead B needs (ps)                    2.041     2.041     race_window
moderate decision, drawn pair (ns)   1.1245    1.1246    pair_decide
==================================== ========= ========= ===================

The hold moved by 0.03 ns (0.15 %), because each latch now has a clock buffer of its own where one buffer
drove both, and each buffer is fed through 200 ohm. That resistor is new in cmp_decide, cmp_noise,
strongarm_hold and pair_decide, and it moved no decision time by more than 0.2 ps.

Figures
-------

Every figure below comes from the schematic with the bias block's own currents (``cells/bias.sch``).
Each was printed by ``signoff sim signoff/sar_adc.toml BENCH --corner CORNER``.

==================================== ========= ========= ========= ========= ===================
Figure                               tt        ss_cold   ss_hot    ff_hot    Bench
==================================== ========= ========= ========= ========= ===================
low-noise noise (mV rms)             0.178     0.154     0.187     0.215     cmp_noise
  preamplifier part (mV rms)         0.146     0.127     0.159     0.174     cmp_noise
  latch part (mV rms)                0.101     0.086     0.100     0.126     cmp_noise
low-noise gain                       6.84      6.80      7.14      6.92      cmp_noise
latch window (ps)                    44        62        80        36        cmp_noise
V_DS - 4 U_T, worst code (mV)        930       851       606       943       cmp_noise
gain ratio, worst code               0.959     0.948     0.975     0.973     cmp_noise
tail node, low-noise (V)             0.382     0.337     0.405     0.441     cmp_noise
moderate decision, 25 uV (ns)        0.579     1.161     0.872     0.429     cmp_decide
low-noise decision, 25 uV (ns)       0.570     1.096     0.874     0.427     cmp_decide
step, moderate (mV)                  1.218     1.215     1.179     1.243     trim_step
step, low-noise (mV)                 1.230     1.239     1.162     1.212     trim_step
range, worst side (mV)               18.88     18.83     18.00     18.79     trim_step
half step over mid step              0.503     0.503     0.503     0.502     trim_step
fixed branch (mV)                    8.21      7.66      8.47      8.90      trim_step
moderate gain                        3.96      3.97      4.06      3.96      trim_step
output hold after clock fall (ns)    18.25     18.44     18.44     18.14     strongarm_hold
==================================== ========= ========= ========= ========= ===================

The offset before trim was taken with ``signoff sim signoff/sar_adc.toml cmp_decide --corner tt --samples 6``.
In moderate mode the six thresholds at the untrimmed centre were -2.74, -4.40, 2.11, 1.30, -3.12 and
-1.02 mV (sigma 2.6 mV). In low-noise mode they were -0.81, -1.18, 0.93, 0.91, -2.01 and -0.83 mV
(sigma 1.2 mV). The moderate figure is mostly the latch offset divided by the gain of 4. The same six seeds
of ``trim_step`` gave a mid-code step of 1.05 to 1.27 mV and a half-step ratio of 0.48 to 0.58.

The noise estimate
------------------

ngspice has no periodic noise analysis, so ``cmp_noise`` estimates. The preamplifier's ``.noise`` is taken
in low-noise mode with the trim DAC and the latch (in reset) attached and the input at the threshold. Its
output density from 1 kHz to 20 GHz is weighted by sinc^2(pi f T) of the latch's integration window T and
referred to the input by the DC gain. T runs from the latch clock's rising edge until the common mode of the
latch's drain nodes has fallen to half the supply. The latch's own part is 4 k T gamma / (gm T) of its input
pair with gamma = 1.5. gm T is the latch's differential gain over the window (from two transients 0.2 mV
either side of the threshold) times the drain-node capacitance, which is the charge one input device removed
over the window divided by the common-mode swing. The latch keeps integrating after T, so the latch part is
an upper estimate.

Checks outside the benches
--------------------------

These were run once on the netlisted cells in separate transient decks that are not part of the
configuration, with the bias block feeding the comparator.

* Mode change at code 24: after moderate to low-noise, the threshold was 0.08 mV off at tt (0.11 mV at
  ss_cold) 17.9 ns later and under 0.004 mV 35.7 ns later. From off to moderate it was 0.012 mV off
  (0.021 mV at ss_cold) 125 ns later.
* Headroom with code 31 and the fixed branch on, inputs balanced: the lower preamplifier output was
  1.017 V in low-noise mode and 1.305 V in moderate mode at ss_hot, 1.157 V and 1.377 V at ss_cold.
* Supply ramps of 0.1 us and 1 us with the latch clocks low: ``outp``, ``outn``, ``done`` and ``winb``
  came up low at all four corners with the first cut of the arbiter. These ramps were not rerun with the
  revised arbiter. The power-up state of ``winb`` is not specified.
* Race ties of the first cut of the arbiter: with ``done_b`` leading by 2 ps or less, or lagging, A won at
  every corner. B won when it led by 10 ps (5 ps at tt). ``race_window`` replaces these decks (section
  Race).
