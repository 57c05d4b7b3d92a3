Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and were given only the
requirements and the plan. They worked concrete cases through it by hand, and the plan was fixed for each
case they could show. A second reading of the plan and the specification added cases 13 to 15, and a review
of the first cut added cases 16 to 22. The table keeps each failing case, its severity, the fix, and the
test or run that covers it, with its status in this project. A status names the bench or test that was run;
"open" means that the covering run does not exist yet or does not pass.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 33

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - 1
     - B's preamplifier is off from f4, so its latch decides on its own offset and can win comparisons 8 to 10
       by 1 LSB, taking the SNDR from 60.3 to 55.7 dB.
     - high
     - Latch clock B low from f4 to the next r0 and during A's low-noise calibration. A's decision is read
       directly at f5 to f10.
     - Controller testbench case with DONEB first in comparisons 6 to 10 (ctrl_sim). adc_levels prints
       ``b_late_clocks``, the latch clock B edges after the race slots, held to 0 by the row
       ``b_clock_after_race``.
   * - 2
     - The falling edge both reads the decision and resets the StrongARM, and the two paths race at ff_hot.
     - high
     - SR latch on each StrongARM output. The race result is held by its own arbiter cell.
     - strongarm_hold prints how long the held output stays valid after the latch clock falls. ctrl_flow
       takes it as input hold.
   * - 3
     - A trim step that follows the tail current grows with temperature, and the search on floating plates
       sees false input from the moving preamplifier drains.
     - high
     - Trim unit from VREF across res_high_po, first trial applied before the plates open, plates closed again
       before the last decisions, thermometer upper bits, unit sigma at most 1 %.
     - cmp_cal at every corner with 6 seeds; bias_loop. cmp_release runs the variant that releases the
       plates at code 0 and at the final code, row ``release_code``.
   * - 4
     - A quarter-step search cell or one of the wrong sense keeps a code 0.5 to 1.5 steps from the null.
     - high
     - Cell of exactly half a step, trials half a step below their code.
     - Controller testbench with the null swept in 0.05-step increments (ctrl_sim). trim_step prints
       the half-step ratio.
   * - 5
     - A low-noise gain of 16 drops the preamplifier output at ss_hot until the input pair leaves saturation.
     - high
     - Second load in parallel for a gain of about 8, headroom checked at 110 C and -20 C.
     - cmp_noise prints the low-noise operating point at codes 0, 15, 16 and 31.
   * - 6
     - Calibration started before the bias settled, so the thresholds moved once it did.
     - medium
     - 18-clock wait after reset, bias settled within 0.6 us.
     - cmp_cal starts from a 0.1 us supply ramp with reset released at its end; bias_start.
   * - 7
     - Nothing checked sampler distortion, and at ss_cold a tracking time constant that varies with input
       level costs SNDR.
     - medium
     - Tracking time constant varying at most 0.3 ns over 0 to 1.2 V, LVT devices, top-plate switch at most
       1.5 kOhm.
     - sampler and tgate_r at every corner, rows ``sampler_spread`` and ``top_switch_r``. The model bench
       measures the tracking time constant of the 228-unit and the 1-unit net against input level at every
       corner, and the model's sampler term converts with it (row ``sndr``).
   * - 8
     - The controller's gate netlist at transistor level through calibration and two conversions costs about
       44 CPU-minutes.
     - medium
     - CAL_EN low skips calibration, so the power run covers one conversion.
     - adc_power, with CAL_EN low, on a steady conversion.
   * - 9
     - The comparator rows are required on the extracted core, but a configuration of kind models judges
       what it is given.
     - medium
     - Once drawn, cmp_pair's cell takes its layout, and a configuration of kind analog holds its DRC and LVS.
     - The pair's own configuration runs DRC, LVS and extraction of the drawing, and the converter's
       configuration lists the pair with its layout, so every comparator bench runs on the extraction.
   * - 10
     - 21 bottom-plate nets for 22 groups made mid-scale 511 or 513 and let an over-range input wrap.
     - low
     - 22 nets, each termination unit on its own switch.
     - tests of the array netlist (units per net); controller testbench at 0.5, 1023.5 and beyond full
       scale.
   * - 11
     - The flip-flops' clock power alone exceeded the controller's 120 uW line.
     - low
     - 200 uW line, holding registers clock-gated.
     - adc_power; ctrl_flow.
   * - 12
     - 990.7 kHz is not coherent in a 4096-point record.
     - low
     - 2029/4096 of 2 MS/s.
     - The model bench converts 4096 points of a −0.5 dBFS tone at 2029/4096 of 2 MS/s at every corner,
       row ``sndr``.
   * - 13
     - One noisy early decision can keep a code 1.4 mV from the null, and cmp_cal cannot see it because the
       devices are silent in transient. Opposite errors also narrow the race spacing below 14 mV.
     - high
     - Each search ends with trials one step either side of the kept code, which can move the code by one
       step, within the 64 clocks.
     - Controller testbench (ctrl_sim). The model bench replays the search with each mode's noise over 161
       untrimmed offsets, 25 times each, and converts with every state at its worst residual and the race
       spacing that results (figures ``model_residual_*`` and ``model_spacing_*``, row ``sndr``).
   * - 14
     - The race can be dead or reversed with every row met, since the held outputs give no edge when two
       decisions are equal.
     - high
     - DONE taken before the SR latch, race capture in its own arbiter cell on the two DONE signals.
     - adc_levels prints ``race_wrong`` (races in which the captured winner is not the first DONE) and the
       wins of each comparator, held by the rows ``race_first_wins`` and ``race_both_win``.
   * - 15
     - Sixteen samples of a 990.7 kHz sine fall within 25 degrees of the envelope, so a fitted sine absorbs
       a large cubic error.
     - medium
     - adc_sine runs at 7/16 of the sample rate, so its sixteen conversions fall on sixteen evenly spaced
       phases.
     - adc_sine; the known-answer test of the sine fit with a third harmonic.
   * - 16
     - cmp_cal drove every bottom plate from a behavioural source through 300 Ohm in place of its switch,
       so no calibration row came from the real core.
     - high
     - cmp_cal runs the converter core (bottom-plate switches, top-plate switches, bias) with the cosimulated
       controller, the inputs held at the common mode through the source. Each test state's threshold is
       found by bisection of a level injected through 5 fF onto the top plates.
     - cmp_cal at every corner with 6 seeds, rows ``cal_offset``, ``cal_clocks`` and ``shift``. In
       the clean-clone run on commit dd3f9e0, on the extracted pair: calibration length 61.71 clocks,
       spacing 15.25 to 18.60 mV and calibrated offset 0.0087 to 1.0323 mV over the 24 seeds (case 23).
       Met.
   * - 17
     - The power row was not measured, because adc_power ran past 30 minutes.
     - high
     - The kit's ngspice settings load the controller's gate netlist in under 2 minutes. adc_power measures
       a steady conversion of the core with the gate netlist on transistors, reference charge included.
     - adc_power, row ``power``. adc_power gave 0.406 mW at tt in the session that built it, on the
       schematic pair. In the clean-clone runs on commits e05bdd0 and dd3f9e0 its ngspice run (about
       7 GB) was stopped by the machine's memory limit. adc_power now runs the core with the
       controller's RTL and then the gate netlist alone, replaying the core's decisions, and adc_sine
       runs two parts at a time. In the clean-clone run on commit 6962d72, with the extracted pair, it
       gave 0.4186 mW at tt. Met.
   * - 18
     - With CAL_EN low every conversion read about 10 LSB high.
     - medium
     - The trim codes started at 0 in cosimulation, because Verilator applies an asynchronous reset only on
       an edge. The holding registers' clock gates pass the clock while the first reset stage is low, so
       the codes start at 16.
     - adc_sine runs with CAL_EN low and prints ``offset_lsb``. offset_lsb is -0.00 and the sine
       error 0.344 LSB in the clean-clone run on commit dd3f9e0. Met.
   * - 19
     - The top plates' parasitic attenuated the 8 LSB between the calibration targets to 0.83 at tt, and
       two ff_hot seeds gave a spacing under 14 mV.
     - high
     - Preamplifier input pairs halved to 50 um. cmp_cal prints the attenuation and both residuals at every
       corner and seed, on the extracted pair.
     - cmp_cal, row ``shift``. In the clean-clone run on commit dd3f9e0, on the extracted pair, the
       spacing is 15.25 to 18.60 mV. Met.
   * - 20
     - B's threshold in the first race of a conversion was not measured, although B comes on only 3.5
       clocks before it.
     - medium
     - race_threshold finds A's and B's thresholds in the first race of a conversion that follows a full
       one, against their steady moderate thresholds.
     - race_threshold at every corner, rows ``race_threshold_a`` and ``race_threshold_b`` (1 LSB).
       In the clean-clone run on commit dd3f9e0, A moves by 0.212 to 0.268 LSB and B by 0.137 to 0.189 LSB. Met.
   * - 21
     - The clean-clone CI took 63 minutes, with the single adc_sine run on its critical path, and no bench
       printed its CPU time.
     - medium
     - Every bench prints ``cpu_s``. adc_sine runs as four parts, two at a time.
     - The clean-clone run of ``.ci/run`` on commit 6962d72 took 110 minutes of wall time on 8
       cores with seven runs at once, and its benches printed 749 CPU-minutes, of which cmp_cal took
       473. Within 120 minutes, over the 30-minute aim.
   * - 22
     - The half-step ratio of case 4 was not printed in CI, because no row used trim_step.
     - low
     - Rows ``half_step`` and ``trim_range`` of the project's own on trim_step.
     - trim_step at every corner. Half-step ratio 0.5024 to 0.5030 and trim range 20.70 to 23.13 mV
       in the clean-clone run on commit dd3f9e0. Met.
   * - 23
     - The calibrated offset reached 1.25 mV in two of 24 seeds on the extracted pair, against 0.6 mV
       of half a step for an exact search.
     - high
     - The trim DAC's steering switches were minimum size, with about 80 mV sigma between the two of a
       pair by the kit's mismatch formula, so a segment's source node moved by that much on each change of
       bus, slewed by the unit current, and a one-unit trim step settled with a time constant near 10 ns
       against a half clock of 18 ns (rerun of the tt seed 5 calibration deck of the clean-clone run on
       commit e05bdd0, extracted pair). Trials that followed another code were biased. The switches are
       now 1/0.5 um (about 10 mV sigma for a pair).
     - cmp_cal at every corner with 6 seeds, row ``cal_offset``: 0.0087 to 1.0323 mV in the
       clean-clone run on commit dd3f9e0. Met.
   * - 24
     - The comparator thresholds depend on the simulator's time-step control. With trtol 7 instead of the
       1 that ngspice sets for decks with XSPICE devices, comparator B's threshold at a given trim code
       moved by about 3 mV, and the ss_cold seed 2 calibration deck gave 1.93 mV instead of 1.03 mV
       (reruns by hand of the clean-clone run's decks on commit dd3f9e0, extracted pair).
     - medium
     - The converter benches keep trtol 1, so no bench was sped up this way. cmp_release was rerun at
       trtol 1 and with a relative tolerance of 1e-4, and the plates' move that sets its figure stayed at
       0.173 mV.
     - The comparator benches that run at trtol 7 (cmp_decide, cmp_noise, trim_step, race_threshold) were
       rerun at tt with trtol 1 on the tree of commit 47098a9 (``signoff sim`` on a copy with
       ``.options trtol=1`` in each deck). Every figure was the same to its printed digits, because
       their maximum steps (2 to 5 ps, 0.5 ns for race_threshold) set the time step. The other corners
       were not rerun. Closed at tt.
   * - 25
     - Runs of the calibrated converter on the drawn pair captured A in four races in which B's DONE led
       by 15.6 to 20.9 ps, against the 5 to 10 ps that the schematic characterisation gave.
     - medium
     - The SR latch that held ``winb`` loaded the race nodes unequally and favoured the previous winner,
       the 1.26 um against 0.84 um pull-down set a large bias for a slow race, and the drawn race nodes
       carried 13.5 and 15.0 fF. Each NAND output now feeds a metastability filter with a NOR latch after
       it, the pull-downs are 1.68 um and 1.74 um (A), and the arbiter is drawn as one mirror-symmetric
       group. adc_levels counts a lead under the designed 10 ps window as a tie.
     - race_window at every corner, row ``race_window`` (0 to 10 ps). On the extraction, in the session's
       runs (``signoff sim signoff/sar_adc.toml race_window --corner CORNER``), B needs 2.0 to 3.1 ps.
   * - 26
     - cmp_release ran at ngspice's default trtol 7, whose 50 ps steps at a latch edge left the latch's
       regeneration (85 ps at ss_cold) unresolved, so the kept thresholds at ss_cold were 2.6 to 5.6 mV off
       and depended on where the time points fell.
     - medium
     - cmp_release runs with ``.options reltol=1e-4 trtol=1``. A copy with a breakpoint every 5 ps at each
       latch edge agreed within 4 uV (Threshold after a release at another code, section Attempt 3).
     - cmp_release at every corner, row ``release_code``.
   * - 27
     - The documents did not say that the controller's power comes from kit cell netlists without junction
       areas or cell wiring.
     - medium
     - README and datasheet say so.
     - adc_power in the run on commit bdb86d0, on the schematic: 0.3279 mW, met.

Status in the clean-clone run of ``.ci/run`` on commit 2af6e1b, with every comparator bench on the pair's
extraction and the sized switches, the sampling drivers and the bias cell from their schematics: the runs
named for cases 1, 2, 5, 6, 7, 12, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23 and 25 passed at every corner, and
the controller testbench cases for 1, 4, 10 and 13 passed. The model parts of cases 7, 12 and 13 ran in the
model bench at every corner, where the worst SNDR of eight DAC mismatch draws was 60.82 dB (ff_hot). The
replay of case 13 still left a worst residual of up to 1.38 mV (A low-noise, ff_hot) and a race spacing of
13.46 mV at ff_hot over 161 offsets replayed 25 times each (document Model bench, section Results), so the
closing trials do not remove the case in the worst replay, although the SNDR met its limit with every state
at its worst residual. Of the 4,025 replays of each state, at most 3 (A low-noise at ff_hot, a share of
0.0007) ended beyond the calibrated offset's 1.2 mV; these shares come from the model, not from a
transistor run. For case 3, cmp_cal met the calibrated offset at every seed and cmp_release missed its 0.1
mV at every corner, 0.110 to 0.311 mV (README, results table). The power of cases 8, 11 and 17 is met.
Case 9 is closed by the pair's own sign-off run, which passed in the same run. Case 24 was checked at tt
outside CI. For case 26, cmp_release ran with its tighter tolerances (``reltol=1e-4 trtol=1``) at every
corner; the breakpoint check of its remedy was run once outside CI. The crossings were rerun with ``make
crossings`` on commit 6e4d9ef, whose cells are those of commit 2af6e1b, and every row was met.

Revision: switches sized to their nets
--------------------------------------

The revision that sized the bottom-plate switches to their nets, gave each side one sampling driver and
lightened the VCM divider was reviewed in the same way, with no circuit simulated. Its three cases follow.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 33

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - With pg = NAND(bit, refen) and ng = NOR(bit, refenb), the 2 um VSS gate passes its threshold 80 to
       150 ps before the 16 um VREF gate at f0, so the two switches of a 228-unit net conduct together for
       about 0.1 ns at ss_cold and ff_hot.
     - medium
     - ng = NOR3(bit, refenb, pgb) with pgb = NOT(pg), so the VSS switch waits for the VREF switch to open.
       The NOR3's NMOS on ``bit`` is 1.68 um, because at tt a rising ``bit`` closed VREF 12 ps before VSS
       opened with a smaller one. The dead time is judged at each switch's own threshold, found by a DC
       sweep of its gate.
     - sampler at every corner for the 228-unit and the 1-unit net, driven by the side's smp_driver with
       the whole side, row ``switch_dead_time``. In the session's runs the least gap is 22.1 ps (ff_hot) to
       56.3 ps (ss_cold), on the 1-unit net when ``bit`` rises.
   * - R2
     - A VCM divider of at most 10 uA puts about 22 kOhm behind VCM, so it would enter its 1 % band 1.3 us
       (tt) to 1.9 us (ss_hot) after VREF rises, against the 0.6 us start-up row. An assist timed by the
       controller's clock cannot act in bias_start.
     - medium
     - An assist string of the divider's ratio is switched onto VCM at start-up and released by the bias
       cell itself once its VREF/R loop regulates, through an internal delay.
     - bias_start at every corner on both ramps, row ``bias_start``: 0.140 to 0.210 us on the 0.1 us ramp in
       the session's runs, with the assist released 0.28 to 0.60 us after the ramp starts. cmp_cal prints
       VCM at the first top-plate opening (``vcm_error_mv``, -0.36 and -0.41 mV at tt for two seeds), and
       adc_levels prints the largest distance of VCM from its settled level at every opening.
   * - R3
     - Shorting part of one shared divider changes its ratio, so the trim unit current is 14 % high at the
       assist's release and still 3 to 6 % high when A's moderate search ends, moving A's calibrated
       threshold by 0.7 to 1.1 mV.
     - high
     - The VREF/R loop takes its reference from its own divider of about 1 uA that nothing else touches,
       and the assist shorts every VCM segment in proportion.
     - cmp_cal prints the loop's reference at the first opening (``loop_ref_error_mv``, 0.43 and 0.44 mV
       at tt for two seeds), and row ``cal_offset`` holds at every corner and seed.
