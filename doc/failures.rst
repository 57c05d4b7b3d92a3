Design failures
===============

Each failure met while designing the converter is kept here with its cause and the fix that was made.
The run that showed it is named where it came from a bench.

Bias and switches
-----------------

Sampler spread at ss_cold
   A 30 um input NMOS gave 0.26 ns of tracking time-constant spread over seven input levels, because the
   NMOS weakens near 0.8 V. The NMOS was widened to 70 um. A 0.05 V grid then found the true peak at
   0.85 V, which the 0.2 V grid had missed, and the spread is 0.233 ns (sampler, ss_cold).

Reference switch time constant read 3.4 to 4.0 ns
   The bench let the top plate recover through the closed top-plate switch, which is open during
   conversion. The bench now holds the top plate at VCM, which is the stiffer and conservative load.

MIM unit larger than planned
   The kit's 1.5 um unit is 5.45 fF, and 6.8 fF at the high capacitance corner, so the largest net is
   1.24 to 1.55 pF. The switches are sized with the kit's values.

Start-up pull-up at the ss corner
   A 0.42/20 um PMOS stops the ss models with a parameter error, and the first detector was too weak, so
   start-up stayed on and the core ran at 12 uA. The detector is half the size of the core NMOS and the
   pull-up is two 0.42/19 um PMOS in series.

VREF/R loop without headroom at ss_cold
   A standard PMOS mirror diode starved the follower and iref fell to 1.45 uA. The mirrors and the follower
   are LVT devices.

Bias start-up 0.7 us at ss_cold
   The core's NMOS gate carried too much capacitance, the start-up kick was weak, and the amplifier slewed
   its compensation capacitor from ground. Smaller core devices (10/0.5 um), a 50 fF kick capacitor and
   compensation split between VDD and VSS give 0.49 us.

VCM stuck low with the plates attached
   The top-plate switches are closed during reset, so VCM charges both plates from zero. A 480 kOhm divider
   reached only 0.81 V after 3 us. The divider is four 6.5 kOhm segments, which costs about 52 uW from VREF
   at tt.

Assist release moved VCM by 7 mV
   The four assist switches (352 um of LVT PMOS) left their channel charge on VCM when they opened, 7 mV
   at tt (bias_start, tt, 0.1 us ramp). A release edge of 5 to 20 ns made it worse, 9 to 17 mV, because
   the upper switch, whose source is near VREF, stays on after the lower one is off. The release edge is
   fast and a 340 um dummy PMOS on VCM, driven by the opposite phase, takes the charge back. The step is
   0.24 mV or less at every corner on the 0.1 us ramp.

Trapezoidal ringing after the assist release
   The release edge left a point-to-point oscillation of up to 8 % on the load currents of bias_start for
   microseconds, while the node voltages stayed smooth. The bench integrates with Gear's method.

Trim reference lagging a fast VREF ramp
   The loop divider's 1 pF capacitors set loop_ref to half of VREF during a ramp, but the gate of M12 and
   the resistors' parasitics pulled it 1.3 % low, and it recovered with the divider's 0.6 us time
   constant (bias_start, ss_cold, 0.1 us ramp). The upper capacitor is 0.6 um longer, which leaves 0.1 %.

Assist delay disturbing the tail currents
   The first delay was a PMOS copy of the core current charging a capacitor. When it reached VDD the
   copy left saturation, and its gate charge moved ``vp`` so that ``ibias`` dipped 1.2 % for 40 ns. The
   delay is charged by a 0.42/8 um PMOS switched by the loop check instead, which touches no bias node.

Assist and divider mismatched by 2 to 3 mV
   With 0.35 um segments and 2 um assist units, the calibration bench at tt (one mismatch seed) showed
   the assist holding VCM 3.1 mV under 0.75 VREF, and VCM was still 1.7 mV from its final level at the
   first top-plate opening, because it relaxes through the divider's 2 us time constant. The kit's
   mismatch terms give about 1.5 mV for the divider and 2.2 mV for the assist, mostly from the narrow
   bodies and the assist's contact heads. The segments are 2 um wide and the assist units 12 um wide,
   for about 0.35 mV between the two.

iref mismatch
   A 4/2 um mirror gave 6 % sigma on iref. An 8/4 um mirror gives 2.7 %.

Switch widths lost in the sign-off netlist
   The first ``dac_switch`` sized to its net held its widths in ``.param`` lines of the schematic.
   Sign-off keeps no ``.param`` line of a schematic cell, so the sampler's decks stopped on undefined
   parameters. Every width is now an expression of ``units`` alone, and ``units=228`` reaches the
   ``.subckt`` line through the format of the cell's symbol.

VREF and VSS switches together on a rising bit
   With ``ng`` from a NOR3 with a 0.42 um NMOS on ``bit``, a rising ``bit`` closed the VREF switch 12 ps
   (228 units) and 7 ps (1 unit) before the VSS switch opened, judged at each switch's own threshold
   (sampler, tt). The NMOS on ``bit`` is now 1.68 um and the NOR3's PMOS stack 0.84 um, so the VSS switch
   opens first at every corner.

Tracking spread of the 1-unit net at ss_cold
   Scaled by its unit count alone, the 1-unit net's input PMOS was 0.79 um. The junctions and wiring of
   the net then weighed more than on the large nets, and its time constant at 0.85 V was 0.447 ns, a
   spread of 0.308 ns (sampler, ss_cold). The input switches now scale with ``units`` + 0.5, which gives
   a 1.18 um PMOS and the spread of the 228-unit net.

Comparator chain
----------------

Slow decision at ss_cold
   With 0.3 um cross-coupled devices the latch nodes hovered near 0.7 V and the decision took 2.3 ns.
   Minimum-length, wider devices and inverters with a low switching point, which keep done from rising on the common-mode
   fall give 1.16 ns (cmp_decide, ss_cold).

Trim DAC bus switches starved at ss_cold
   Standard PMOS switches were too weak with the buses at 0.9 to 1.7 V, so the units left saturation. They
   are LVT PMOS of 2/0.35 um.

Trim DAC segment ratios
   The narrow-width effect skewed wide segments against minimum-width ones and put code 16 with the half
   cell on about 0.5 mV off centre. Every segment is now made of whole units.

Race ties went to B at ss_cold
   The arbiter was symmetric. The A-side pull-down was made 1.26 um against 0.84 um, so that a tie went to
   A. On the drawn pair that bias grew to about 29 ps, and the arbiter was revised (section Arbiter biased
   towards A on the drawn pair).

Trim DAC recovery after off mode
   When a comparator was switched off the mirror gate line was released, and B's trim took about 70 ns to
   recover after it came back on. A hold switch keeps the unit gates on their line while the comparator is
   off.

Controller
----------

vlnggen library name
   vlnggen names its library after the first .v file, so SystemVerilog sources gave a file called
   ``.so``. The make rule copies it to its own name.

Wide d_cosim ports
   The Verilator shim shifts with an int, so a port over 32 bits breaks. The 78 outputs travel as three
   26-bit vectors, and make checks their order in the generated header.

Inverted race winner passed every code check
   The redundancy absorbs the loser's error, so codes stayed right. The testbench model now checks that
   each step follows the winner.

Decision in front of a carry chain
   ABC merged R+s and R-s into one adder with the decision as an operand, which left 0.37 ns of setup slack
   at the slow corner. The two adders sit in a kept submodule, so the decision is a final select again.

Hold race on the kept codes
   Kept codes and dout were loaded at the edge where their data moved. They are now stored one edge later.

dvalid stuck high in a test state
   Found by the test-state case of the controller testbench and fixed in the sequencer.

Converter
---------

Comparator B calibrated off target
   In cmp_cal at tt, B's first search decisions after it was switched on disagreed with its later decisions
   at the same code (seed 1: trial code 8 gave 0 at clock 40 and 1 at clocks 50 and 52), so the kept code
   left B's threshold more than 2 mV below its target. A nominal run that saved B's preamplifier outputs
   showed the cause: with the input held at -8.0 mV their difference moved from -31 to -17.5 mV over
   clocks 39 to 41, so B's trim and shift currents take over 100 ns to arrive after B leaves off mode. The
   controller now switches B on together with A at the start of calibration. In the clean-clone run of
   .ci/run in this session every seed at tt, ss_cold and ss_hot then calibrated within 0.61 mV, with a
   spacing of 14.95 to 16.91 mV. In conversions B is still switched on only 3.5 clocks before the race, so
   its threshold in the first comparisons can be off by a few millivolts, which the redundancy covers.

Spacing under 14 mV at ff_hot
   The calibrated spacing between A and B fell to 13.89 and 13.90 mV in two ff_hot seeds. The cause is the
   top-plate attenuation. An AC run of the top-plate capacitance on the schematic at tt gave 6.70 pF a side,
   of which the array's units were 5.58 pF, so the 8 LSB between the calibration targets reached the
   comparators as 0.83 of 18.75 mV. The two preamplifiers' 100 um input pairs in moderate mode were 0.65 pF of
   the 1.12 pF parasitic, the array's top-plate wire estimate 0.45 pF. At ff_hot the MIM units are 4.41 pF, so
   the attenuation falls further. The input pairs are now 50 um wide, which gives 0.873 at tt and 0.844 at
   ff_hot in the same run (about 16.4 and 15.8 mV for 8 LSB), and the noise estimate stays at 0.22 mV.

Trim codes at zero with CAL_EN low
   With CAL_EN low every conversion read about 10 LSB high. A transistor run at tt with the RTL controller
   showed the trim codes at 0, not 16, so A's low-noise threshold sat at the bottom of the trim range. The
   holding registers have an asynchronous reset on their own gated clocks, and Verilator applies such a reset
   only on a falling edge, which a reset held low from power-up never gives. Icarus takes the power-up x to 0
   as an edge, so its testbench did not see it. The clock gates now also pass the clock while the first reset
   stage is low, and the same run reads 512 and 512 for an input at the centre of code 512.

Release variant of the search
   The variant that releases the top plates at trim code 0 and again at the kept code misses its row.
   cmp_release gives 0.148 mV at tt and 0.225 mV at ff_hot without mismatch, against 0.1 mV, because the
   floating plates move by 0.148 and 0.188 mV when the code moves. The controller's search closes the plates
   again before its last two decisions, so the moves after a release are a few codes. The row stays pending.

Calibration bench time
   On the converter core cmp_cal simulates every bottom-plate switch. Each test state is held for eight
   decisions, and its threshold is found by bisection of the injected level, the untrimmed states with a
   larger injection in the same run. A run still takes 19 to 21 CPU-minutes, and the 24 runs took 446 of
   the 789 CPU-minutes that the benches printed in the clean-clone run of this session.

   A deck with an XSPICE device (the controller's d_cosim) runs with ngspice's truncation-error factor trtol
   lowered from 7 to 1. The tt seed 1 and 5 and ss_cold seed 2 decks of the clean-clone run on commit dd3f9e0
   (extracted pair, other cells from their schematics) were rerun by hand with ``set xtrtol=7``, which
   restores the default. Each took about 500 s against 1500 s, but comparator B's threshold at a given trim
   code moved by about 3 mV (in the tt seed 1 run B's calibration kept code 17 instead of 21 for the same
   threshold), and the ss_cold seed 2 run gave a calibrated offset of 1.93 mV against 1.03 mV. The converter
   benches keep ngspice's setting. The benches without an XSPICE device run at trtol 7. cmp_release, whose row
   is at 0.1 mV, was checked at trtol 1 (Threshold after a release at another code, section Check of the
   figure against the time-step control). The other comparator benches without XSPICE (cmp_decide, cmp_noise,
   trim_step and race_threshold) were rerun at tt with trtol 1 on the tree of commit 47098a9, on the extracted
   pair, and printed the same figures, because their maximum steps of 2 to 5 ps (0.5 ns for race_threshold)
   set the time step.

Latch hold bench at two crossings
   The first crossings run stopped strongarm_hold at ss, 1.98 V, -20 C and at ff with the passives high,
   with the time step collapsing at a falling latch clock on the drain of B's low-noise tail unit. The
   bench then used gear integration. On the extracted pair the step collapsed again at ff_hot and at three
   crossings at 1.98 V, and the bench now also runs with a relative tolerance of 1e-4. It gives 18.4 to
   19.2 ns at the four corners and at every crossing.

Race measurement
   The first adc_levels run at tt counted 19 of 30 races as captured by the wrong comparator. All of them
   were near-ties, with DONE edges 4 to 8 ps apart, which the arbiter gives to A by design. The
   measurement then counted a lead under 15 ps as a tie, and every race outside that window was captured by
   the first DONE. It now takes its window from the arbiter's design figure of 10 ps (row
   ``race_window``) instead (section Arbiter biased towards A on the drawn pair).

Simulation time
   The bottom-plate switches carry about 1000 of the core's transistors, and with them the whole converter
   simulates at about 2 minutes a microsecond. The first adc_sine and adc_power runs stopped at signoff's
   30-minute default, so those benches have longer limits and adc_sine skips calibration.

Calibrated offset on the extracted pair
   In the clean-clone run of ``.ci/run`` on commit e05bdd0, with the extracted pair, the calibrated offset
   reached 1.2505 mV (tt, seed 5, A moderate) and 1.2591 mV (ss_cold, seed 1, B moderate) against 1.2 mV.
   The other 22 seeds gave 0.10 to 1.05 mV, against the 0.6 mV of half a trim step that an exact search
   leaves. In the tt run the kept code is one step above the nearest: trial code 18 decided 0 three times
   on bit 1 and then 1 twice in the closing trials, with the same input.

   Cause: the trim DAC's steering switches. Each segment's current reaches busp or busn through one of a
   pair of switches, and the one that is on works as a cascode, so the segment's source node sits one
   gate-source voltage below the code level. At minimum size (0.42/0.15 um) the kit's mismatch formula for
   nfet_01v8 gives each switch about 56 mV of threshold sigma (computed from its parameters, not simulated),
   so the two switches of a pair differ by about 80 mV sigma,
   and the source node moves by that difference whenever the segment changes bus. The unit current (300 nA
   a unit) slews it. In the tt seed 5 calibration deck of the clean-clone run on commit e05bdd0 (extracted
   pair, mismatch on), rerun by hand to 1.2 us with the trim nodes saved, the bit-1 and bit-0
   sources moved by 111 and 96 mV, and the step from code 17 to 18 still had 2 mV of its 15 mV on the trim
   divider at the latch edge, half a clock later (a time constant near 10 ns). So a trial code that
   followed another one read up to 1.4 mV (about 0.3 mV at the input) away from the same code held, and the
   closing trials, which alternate the code every clock, were biased. An earlier run of the pair alone with
   the same code steps had settled within 0.03 mV, because it ran without mismatch, where the two switches
   of a pair match and the source does not move, and it wrongly ruled settling out. The same deck rerun
   with a relative tolerance of 1e-4 gave the same preamplifier outputs within 0.03 mV up to the first
   closing trial, where the latch, close to its threshold, decided the other way (the runs part from
   there), so the simulator's tolerance only settles near-ties.

   Fix: steering switches of 1/0.5 um, about 7 mV sigma each and 10 mV for a pair by the same formula, on
   a source node of about the same capacitance. With them the cmp_cal run at tt with 6 seeds, on the tree
   of commit dd3f9e0 with the extracted pair
   (``signoff sim signoff/sar_adc.toml cmp_cal --corner tt --samples 6``) gave a calibrated offset of
   0.317 to 0.689 mV. The drawn pair grew from 224.7 to 234.5 um in width. In the clean-clone run of
   ``.ci/run`` on commit dd3f9e0 the calibrated offset was 0.0087 to 1.0323 mV over the 24 seeds (worst
   0.689 mV at tt, 1.032 mV at ss_cold and ss_hot, 0.770 mV at ff_hot).

Power run stopped by the memory limit
   adc_power holds about 7 GB. In the clean-clone run of this session it ran beside eight calibration
   runs and a diagnostic run started by hand, and the machine's memory limit stopped it after 9 minutes,
   so the power row was not measured. Run alone afterwards on the same commit
   (``signoff sim signoff/sar_adc.toml adc_power --corner tt``), it gave 0.419 mW at tt with the extracted
   pair (analog 0.231, reference 0.078, controller 0.111 mW) in 12.6 CPU-minutes. A run of the calibration
   deck holds about 1.9 GB, so seven of them beside adc_power fill the machine's 23 GB. ``make signoff`` then
   ran seven benches at once (``SIGNOFF_CORES``), which leaves about 4 GB free with the power run among six
   calibration runs. In the clean-clone run on commit dd3f9e0, with nothing else on the machine, the memory
   limit stopped adc_power again: signoff started it after the calibration runs, beside the four adc_levels
   runs and adc_sine, whose four parts run side by side inside one bench, about 15.6 GB together. Counting
   benches does not bound the memory while one bench starts four simulations.

   Fix: adc_power runs two simulations, one after the other. The converter core with the controller's RTL
   gives the analog supply and the reference and records the core's decisions. The controller's gate netlist
   then runs alone, with the same clock and reset, and replays those decisions through buffers like the core's
   output buffers. Their supply is counted as decision drive, which counts their own switching a second time.
   The netlist's outputs are loaded by the core's own input buffers on a supply that is not counted, and it
   gives the controller supply. The replay must give the same code, with its dvalid pulses within 1 ns of the
   core run's. Measured with ps during ``signoff sim signoff/sar_adc.toml adc_power --corner tt`` on the tree
   of commit 4be5c8a with these changes, the core run held about 2.0 GB and the gate netlist's run 5.4 GB,
   against 7.07 GB for the two together. That run, with the extracted pair and the other cells from their
   schematics, gave 0.4186 mW (analog 0.2312, reference 0.0761, controller 0.1107, decision drive 0.0007 mW)
   at code 700 in 19.3 CPU-minutes. adc_sine now runs two of its parts at a time. Each converter-level run
   holds 1.9 to 2.5 GB, so seven sign-off runs with adc_sine's second part and the gate netlist's run among
   them could still reach 23 GB. Both benches therefore wait, checking every 10 s up to 90 times, until the
   machine has the memory free (7.5 GB for the gate netlist, 3 GB for a sine part) before they start it. Each
   prints the seconds it waited. In the clean-clone run of ``.ci/run`` on commit 6962d72 neither had to wait,
   the machine's used memory peaked at 19.1 GB (``free``, sampled every 30 s by a loop started beside the
   run), and the power row was met with 0.4186 mW at tt.

Release bench unresolved at trtol 7
   cmp_release has no XSPICE device, so ngspice ran it at trtol 7 with steps of about 50 ps at each latch
   edge, against a regeneration time constant of about 85 ps at ss_cold. The first step seeded the latch with
   a false imbalance of several mV that depended on where the time points fell, and at ss_cold the kept
   thresholds were 2.6 to 5.6 mV off. The bench now runs with ``.options reltol=1e-4 trtol=1``, which agreed
   within 4 uV with a copy that forced a breakpoint every 5 ps at each edge (Threshold after a release at
   another code, section Attempt 3).

Neutralisation capacitors moved the calibrated offset
   MIM capacitors from each preamplifier input to the opposite output removed the plates' move with the trim
   code, but the clean-clone run of ``.ci/run`` on commit dac28a4 missed the calibrated offset at ss_cold
   seed 2 (1.565 mV) and ss_hot seed 4 (1.289 mV). Without them the same seeds gave at most 1.032 and
   0.782 mV. The capacitors were taken out, and the cause is open.

CI over its time budget
   The clean-clone run of ``.ci/run`` on commit 6962d72 took 110 minutes against the 120 that a landing
   allows, and a later one with other runs on the machine took 126. The cost was in the bottom-plate
   switches, which held 1672 of the core's 2540 transistors, each net carrying the 228-unit sizes and its own
   30-transistor break-before-make logic. Each kit transistor adds about five circuit equations, and 56 % of
   a calibration run went to device evaluation. The switches are now sized to their nets with 16 transistors
   each and one sampling driver a side (780 transistors for the 44 nets and both drivers).

   ``rusage all`` of one cmp_cal run at tt (seed 1, extracted pair, other cells from their schematics), by
   ``signoff sim signoff/sar_adc.toml cmp_cal --corner tt --samples 2 -j 2``, before on commit 17416f3 and
   after on the tree of commit d8d38ef, each with other benches running on the machine:

   ======================== ========== ==========
   Figure                   before     after
   ======================== ========== ==========
   circuit equations        13,992     9,262
   transient time points    14,608     14,520
   Newton iterations        50,791     49,999
   analysis time (s)        923.8      663.9
   of it, device evaluation 521.1      367.6
   of it, factorisation     271.4      206.8
   peak program size (MB)   2387       1692
   ======================== ========== ==========

   The time points and iterations stay, since the circuit's activity is the same, and the cost of each falls
   with the equations. cmp_cal now prints its peak memory, time points, iterations and equations in every
   run, and adc_levels, adc_sine and adc_power print their peak memory, so that the cost stays in view.

   The model, the two planted circuit faults and the datasheet then brought the clean-clone run of an
   earlier tree of this revision (commit 9c17d37, which did not land) to 120.3 minutes against
   the 90 that the revision allows, with 816 CPU-minutes printed by the benches, 378 of them by cmp_cal.
   On the machine of the next session the six tt seeds of cmp_cal printed 1031 to 1084 CPU seconds each
   (``signoff sim signoff/sar_adc.toml cmp_cal --corner tt`` on commit a4593da), the speed of that run.

   In the seed 1 deck of that run 85 % of the 15,000 time points lay within 3 ns after a clock edge, at
   steps of 20 to 60 ps, which the truncation-error control sets at trtol 1. Copies of the deck run by hand
   with ``set xtrtol=3``, ``set xtrtol=7`` and ``set xtrtol=7`` with gear integration took 10,600, 8,600
   and 10,600 time points and 0.76 to 0.85 of the analysis time (four at once, against six at once in the
   signoff run), but moved A's calibrated moderate offset from 0.63 mV to 0.32, -0.01 and -0.46 mV, so the
   time-step control stays as it is. That shift also says that cmp_cal's thresholds depend on the time
   step at the 0.3 mV level between trtol 1 and 3. Whether trtol 1 with the default relative tolerance has
   converged (cmp_release needed reltol 1e-4 as well) was not checked, and is open.

   The same deck spent 35 % of its time factorising the matrix with ngspice's default Sparse 1.3, about
   7 ms for each of its 52,000 Newton iterations on 9,401 equations. With ``option klu`` in the control
   block, copies of the deck stopped at 0.9 us took 55 s against 119 and 132 s for two copies without it,
   with the same 1,340 accepted time points and factorisation in 5.7 s against about 40 s. The tool notes
   met earlier said that KLU made a cmp_cal run five times slower, and an earlier trial of this project had
   kept adc_power's core run on the default solver as eight times faster; on this tree and ngspice 45 it
   was the other way, for a reason not found. Rerun with KLU on the same tree and machine, the benches
   below printed the same figures to their last digit:

   ============================================ ============== ==============
   ``signoff sim ... --corner tt``              Sparse 1.3     KLU
   ============================================ ============== ==============
   cmp_cal, CPU s of each of 6 seeds            1031 to 1084   526 to 562
   race_threshold, CPU s                        1067           745
   cmp_release, CPU s                           502.7          255.7
   ============================================ ============== ==============

   adc_levels at tt with KLU printed 712 CPU s for its deck and the same codes, race wins and VCM error,
   against about 1,800 s a corner in the clean-clone run on commit 9c17d37, and adc_sine 1,634 s against
   about 3,840 s there, with the same error of 0.469 LSB.

   adc_levels' model deck (three operating points, three AC points and six transients), rerun by hand from
   that adc_levels run, took 12.8 s with KLU against 29.8 s, with the same thresholds to ten digits.
   cmp_decide, race_window, strongarm_hold, sampler, bias_start, pair_decide and the model bench also gave
   the tt figures of the clean-clone run on commit 9c17d37 with KLU. Every transient deck and adc_levels'
   model deck now run with KLU. The decks with a noise analysis (cmp_noise and the model's static deck) keep
   Sparse 1.3, since KLU breaks ``.noise``, and so does trim_step, whose operating points take seconds.

   The clean-clone run of ``.ci/run`` on commit 117446d, with every change above, was green after 40.5
   minutes, and its benches printed 268 CPU-minutes, 119 of them by cmp_cal; the run on commit 2af6e1b took
   39.4 minutes and 264 CPU-minutes (README, section Results).

Layout
------

Wiring on the preamplifier outputs
   The schematic carried 10 fF on each preamplifier output as a wire estimate. The extraction of the drawn
   pair in ``signoff run signoff/cmp_pair.toml`` on commit 8960992 gave 39 to 42 fF, because pp and pn run
   from the input array through the resistor row to the latch and the trim DAC's output switches. With the
   latch nodes' own wiring (9 to 13 fF each), the moderate decision of the extracted pair in that run was
   2.32 ns at ss_cold, against 1.16 ns for the schematic in the first cut's clean-clone run, within the
   2.5 ns of the specification. The layout was not changed for it, and the estimates are gone from the
   SPICE levels.

Arbiter biased towards A on the drawn pair
   Runs of the calibrated converter on the extracted pair captured A in four races in which B's DONE led
   A's by 15.6 to 20.9 ps at the pair's ports, against a designed bias of 5 ps at tt. The new bench
   ``race_window`` gave the lead that B needed at tt as 13.6 ps on the schematic and 29.3 ps on the
   extraction. Three causes added up. The set-reset latch hung on ``na`` and ``nb`` directly, and its state
   loaded them unequally, so the previous winner was favoured (8.8 ps on the schematic with ``winb``
   holding B before the race, 13.6 ps with it holding A). The 1.26 um A pull-down against 0.84 um was a
   large bias for a slow race. On the drawing ``na`` and ``nb`` carried 15.0 and 13.5 fF of wiring, and the
   DONE edges took 100 to 106 ps from 20 to 80 %, so near a tie both NAND outputs fell together to about
   half the supply and stayed there for some 600 ps (tt), while the strength difference steered the
   outcome.

   Fix: each NAND output now feeds a metastability filter, and a NOR set-reset latch hangs on the filtered
   grants, so that nothing with state loads ``na`` and ``nb``. The whole arbiter is drawn as one
   mirror-symmetric group in the middle of the pair, which leaves ``na`` and ``nb`` with 14.9 and 14.7 fF.
   With that drawing and equal 0.84 um pull-downs the extraction gave -0.02 ps at tt, and with A's at
   0.94 um it gave 9.9 ps, so the size difference alone now sets the window, and strongly. In the
   extraction with the device widths edited, pull-downs of 1.68 um with A's 3.6 % wider gave 2.0 ps
   against 3.2 ps for 0.84 um with the same difference, because the wider gates leave the metastable point
   sooner. The pull-downs are therefore 1.68 um, with A's at 1.74 um, and ``race_window`` gives 2.0 to
   3.1 ps on the extraction at the four corners (document Comparator chain, section Race). The pair's own
   sign-off passed, and its moderate decision is about 2 % slower (document Comparator pair layout,
   section Sign-off figures).

Held decision coupled to one input
   With the extracted pair of commit 8960992, ``signoff sim signoff/sar_adc.toml cmp_cal --corner ff_hot
   --samples 6`` stopped in every seed because its bisections did not close
   (for example 58 uV left against 40 uV). The top-plate difference moved by 0.1 to 0.4 mV at each
   decision, with a sign that followed the decision. B is drawn as A's mirror image, so the inp trunk ran
   between trunks of A's latch alone, and the extraction put 0.76 fF from A's held decision node and
   1.25 fF from done_a on inp and none on inn. The inp and inn trunks now have VSS guard trunks on both
   sides, which bring those couplings to 0.15 and 0.19 fF in the extraction of commit 43df71f, and the
   latch nodes x and y take their trunks first, which lowered their wiring from 12.5 to 11.2 fF. The same
   bench then passed in all six ff_hot seeds.

Model
-----

Model bench over its time budget
   The first version of the ``model`` bench found each comparator state's balance and the trim thresholds
   with DC sweeps, and its decision threshold with a bisection of eight 5 ns transients. Under the
   sign-off's ngspice settings (compatibility mode hsa) every operating point of the pair needs gmin
   stepping, and a DC sweep repeats it at every point, 0.7 s a point against 8 ms without that mode, so
   ``signoff sim signoff/sar_adc.toml model --corner tt`` printed 327 CPU seconds. The balance is now found
   by Newton steps on single operating points, the decision threshold from two runs either side of the
   balance while the latch is still linear and a three-step bisection about that estimate, and every
   later run ends a set time after the DONE edges of those two runs.

Decision threshold away from the preamplifier's balance
   A decision sweep centred on the preamplifier's balance decided the same way at 30 uV on both sides,
   because the decision threshold of the clocked pair lies 1.1 to 1.6 mV from the balance in the moderate
   states and 0.6 mV in the low-noise state at tt (kickback on the 1 kOhm, 5.5 pF plates, and the latch).
   The sweep is now centred on the decision threshold found as above.

Race runs unsettled at ss_cold
   ``signoff sim signoff/sar_adc.toml model --corner ss_cold`` stopped with ``winb`` at 0.795 V at the end
   of a race run that ended 2.2 ns after the DONE edges. The operating point had left ``winb`` halfway
   (0.82 V), and near a tie B's capture came 2.3 to 2.4 ns after DONE. The race runs were lengthened to
   end 4 ns after DONE, which the next note undid.

Model bench over 5 CPU-minutes at ss_cold
   With the longer race runs ``signoff sim signoff/sar_adc.toml model --corner ss_cold`` on commit 747ff79
   (like 8eb3aba and 2aa9008 below, a tree of this revision from an earlier session that did not land)
   printed 310 CPU seconds (static deck 105 s, decision and race runs 189 s), against its budget of 5
   CPU-minutes a corner. The bisection of each
   decision threshold was dropped (it had moved the estimate by 5 to 25 uV) with the least overdrive
   raised from 30 uV to 0.1 mV, B's moderate state took A's moderate noise, and the runs were shortened.
   The shorter race runs then read B's captures as A's at ss_cold (the same command on commits 8eb3aba and
   2aa9008), because the arbiter's output latch had not flipped yet, and every trial fell on A's side. Each transient now starts with the latch holding A,
   as the ``race_window`` bench leaves it, and a race is read from the arbiter's mutex, whose grant the
   latch follows. Near the window the mutex itself sat halfway for 1.5 ns at ss_cold, so a trial whose
   mutex has not settled 2 ns after DONE is left out and counted.

Race outcomes overlapping at ff_hot
   In ``signoff sim signoff/sar_adc.toml model --corner ff_hot`` on commit 747ff79 (which did not land), with the arbiter's
   latch started from the operating point, A won a race with B's DONE 0.137 ps ahead and B won one with
   B's DONE 0.209 ps behind, and the bench stopped on a non-monotonic arbiter. An overlap of up to 0.5 ps
   is now taken, and the model gives B the race only beyond the larger of the two leads.

Model deck without a header in adc_levels
   The script of a deck bench is given no corner header file of its own, so the first ``adc_levels``
   run with the model's comparator deck stopped on a missing include after its 21-minute transient. The
   script now writes the lines of its own deck before the cell netlist to a header file, which gives the
   comparator deck the same model files, corner, temperature and supply as the run.
