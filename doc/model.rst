Behavioural model
=================

``sustrim/model.py`` converts samples through the converter as a sequence of charge steps on the two
capacitor arrays, decided by the two comparators of the race and then by comparator A alone. It holds the
DAC's real capacitances, the sampler's tracking error and kT/C noise, each comparator state's threshold,
noise and decision time, the race arbiter's window and the controller's trim search. It runs no circuit
simulation. Every parameter is handed in by the caller in a ``Parameters`` record, normally filled from
block runs at one corner, and every figure that the model prints comes from the model and should be
labelled so.

The module is NumPy, vectorised over samples. A record of 4096 conversions takes about 10 ms on one core.
Every random draw comes from the ``numpy.random.Generator`` that the caller passes in, so a fixed seed
gives a fixed record.

Array
-----

Each side has 22 bottom-plate nets. Net 2k is half a of step k, which starts at VREF, and net 2k+1 is its
half b, which starts at VSS, for the step sizes s = 228, 136, 68, 34, 18, 13, 7, 4, 2, 1. Net 20 is the
termination unit at VREF and net 21 the one at VSS. The N side always takes the complement of the P word.

A net's share of its side is w_i = C_i / C_s, with C_s the sum of the 22 net capacitances (the sampled
capacitance). One unit of the ideal array is C_s / 1024 and one LSB is 2 VREF / 1024. A decision of 1 in
comparison k sets half b on P and clears it on N, and a 0 clears half a on P and sets it on N, so the
differential DAC moves by::

    up_k = 512 (w_p[2k+1] + w_n[2k+1])        down_k = 512 (w_p[2k] + w_n[2k])        (LSB)

while the controller's register R moves by the integer s_k. The mid-scale word sits at
mid = 512 (S_p − S_n), where S_p is the P share at VREF (half a nets and net 20) and S_n the N share at
VREF (half b nets and net 21). ``weights`` returns (up, down, mid). The difference between up_k or
down_k and s_k is what gives the converter its DNL.

``draw_arrays`` draws the net capacitances with one draw per unit, 1024 a side, as
C_i = C_u Σ (1 + σ z) over the units of net i, with z standard normal. A net of n units therefore
spreads by σ/√n.

Attenuation
-----------

The top-plate parasitic C_par (wire and comparator input) is not switched, so a bottom-plate move reaches
the top plate scaled by a = C_s / (C_s + C_par). Signal and DAC are scaled alike, so a only refers
comparator thresholds and noise, which are given at the top plates, to the input.

Sampling
--------

The input is VREF/2 ± v/2 on the two sides. Each side's bottom plates track through their switches, and
the level held when the top-plate switches open is::

    v_s = v − τ(v) dv/dt

with τ(v) interpolated in the tracking table against the single-ended level and held at its end values
outside it. A flat τ is a delay and costs nothing. A τ whose even part about VREF/2 varies with level
gives odd harmonics in the differential input, which is the sampler's distortion term.

The charge frozen on a side's top-plate node has a variance of kT (C_s + C_par). Referred to the input it
is::

    v_ktc = √(kT (C_s + C_par)) / C_s

per side, drawn independently for P and N.

Comparator decision
-------------------

The comparator input is the differential top-plate voltage::

    v = a_p (v_p − VREF S_p) − a_n (v_n − VREF S_n)

which is positive when the input is above the DAC. A comparator state with threshold θ and noise σ
decides 1 when its overdrive v − θ − σ z is positive, with its own draw z at every decision.

The decision time is read from a sweep of time against overdrive. Between sweep points t is linear in
ln \|v\|. Below the smallest overdrive v_1 the latch regenerates with τ_r = (t_1 − t_2) / ln(v_2 / v_1), taken
from the two smallest points, so t = t_1 + τ_r ln(v_1 / \|v\|). Above the largest point t keeps its last
value. The sweep must hold at least three points, and its time must fall as the overdrive grows.

A decision that takes longer than the decision budget (from the latch clock edge to the falling edge that
reads it) is metastable. It is read as a coin flip from the generator, and ``convert`` counts these per
comparison.

Race
----

In comparisons 1 to 5 A and B decide on the same v with their moderate-mode thresholds (about +4 and
−4 LSB at the top plates) and their own noise draws. B steers only when t_A − t_B exceeds the race window,
so a tie goes to A. With equal decision sweeps and no noise the race decides as a comparator at zero
threshold would, because the comparator whose threshold is further from v decides first, except where
B's lead is within the window. The metastability check applies to the decision that steers.

Conversion
----------

``convert`` starts each sample at R = 512 with the mid-scale word on both arrays. Comparison k (1 to 10)
is decided, R moves by ±s_k and the arrays by the real charge of the half capacitor that the decision
switches. Comparisons 1 to 5 race, and 6 to 11 use A alone in low-noise mode at its calibrated threshold.
The code is R_11 − 1 + d_11, which lies in 0 to 1023 for any input, as in the controller. It returns the
codes, the held differential input, the metastable decisions per comparison and the race wins of A and B.

Calibration replay
------------------

``replay_calibration`` repeats the controller's trim search of one comparator state with that mode's
noise. The offset handed in is the state's threshold from its target at trim code 16 with the half cell
on, which is the search's first trial. A trial code c puts the threshold at
θ_c = offset + (c − 16) q, with q the trim step, and the comparator keeps the bit under test when
−θ_c + σ z > 0. The search follows the controller:

1. bits 4, 3 and 2 take one decision each;
2. bits 1 and 0 take one decision each in the low-noise state, and a majority of three in the two moderate
   states;
3. the closing trials are c+1, c, c+1, c in the moderate states and c+1, c in the low-noise state. The code
   moves up by one when every c+1 trial decides 1, and down by one when every c trial decides 0, within 0
   to 31.

The half cell is off in use, so the kept code leaves a residual offset of offset + (c − 16 + h) q, with h
the half cell's share of a step (0.5 nominally). With no noise the kept code is the nearest one and the
residual is within h q of zero. The closing trials catch a single wrong early decision, which would
otherwise keep a code one step from the nearest (about 1.4 mV, document Design review, case 13).

``calibration_sweep`` replays the three states over untrimmed offsets spread evenly across the trim range
(limited to the 16 steps either side that codes 0 to 31 can null), with a fixed number of replays at each
offset, each state with its own noise. The trim DAC is taken as linear at q. It returns the worst residual
of each state and of the three together, and the extremes by which the spacing between A's and B's race thresholds moves from
its target, min(offset_A) − max(offset_B) and max(offset_A) − min(offset_B). The worst residual grows with
the number of replays, so that number belongs with any figure taken from it. Given a limit, it also returns
each state's share of replays that end beyond it, which over the even sweep is the chance of a calibration
beyond the limit for an untrimmed offset spread evenly over the trim range; the model bench gives it the
specification's 1.2 mV on the calibrated offset.

Figures
-------

``spectrum_figures`` takes a coherent record of N codes without a window. The power of bins 1 to N/2 of
its DFT is used, and bin 0 (DC) is left out. The signal is the tone bin alone, noise and distortion are
every other bin from 1 to N/2, and SFDR is the signal over the largest of those. ENOB is
(SNDR − 1.76) / 6.02, with SNDR taken against the tone, not against full scale.

``code_density`` finds DNL and INL from a histogram. With H_k the share of codes below k, the transition into
code k lies at T_k = H_k for a ramp and at T_k = −cos(π H_k) for a sine, which must clip at neither end.
The lowest and highest codes hit collect the ends and are left out. DNL is each code's width over the mean
width, less one, and INL is each lower transition's distance from the line through the first and last
transitions, in mean widths.

``sine_run`` converts a tone of 2029 cycles in 4096 points at the sample rate (clock / 14), at −0.5 dBFS
of VREF, and returns the codes with SNDR, SFDR, ENOB, word errors, metastable decisions and race wins.

Word-error rate
---------------

``word_error_rate`` counts codes that are more than a given number of LSB from their ideal code. In
``sine_run`` the ideal code is floor(v / LSB + 512), held to 0 to 1023, of the differential input held on
the arrays after the tracking term and kT/C noise. The count therefore holds only what happens after
sampling: comparator noise, metastable decisions, the race and the DAC. Its limit (2 LSB by default) must
stay above the INL and the converter offset, which the count does not remove. The noise of each comparator
is Gaussian, so rates set by its far tails are only as good as that assumption. One record of N words
resolves a rate of 1/N, and a record with no word error bounds the rate at about 3/N with 95 % confidence.

Parameters
----------

Every field is in SI units. Thresholds and noise are differential at the comparator inputs (the top
plates).

======================= ===================================================================== ===============================================
Field                   Meaning                                                               Source
======================= ===================================================================== ===============================================
``vref``, ``temp_c``    reference and temperature of the corner                               corner
``array_p.nets``        22 net capacitances of a side, bot0 to bot21                          array netlist, with one draw per unit from the
                                                                                              PDK's MIM mismatch term (``draw_arrays``)
``array_p.parasitic``   top plate to ground, not switched                                     array netlist and comparator input capacitance
``a_mod.threshold``     A in moderate mode with its shift, about +4 LSB                       trim step and range, then ``calibration_sweep``
``b_mod.threshold``     B in moderate mode with its shift, about −4 LSB                       the same
``a_ln.threshold``      A in low-noise mode, about 0                                          the same
``*.noise``             rms noise of the state                                                comparator .noise in that mode, on A; B's
                                                                                              moderate state takes A's
``*.decision``          (overdrive, time) pairs, at least three, both signs merged             decision-time sweep of that mode
``race_window``         lead of B's decision that the arbiter needs to capture B              arbiter lead sweep
``decision_budget``     latch clock edge to the falling edge that reads the decision          clock, half a period
``tracking``            (single-ended level, τ) pairs over 0 to VREF, at least two            sampler time constant against input level
``trim_step``           threshold change per trim code                                        trim step run
``trim_range``          threshold range either side of mid code                               trim step run
``half_ratio``          search cell's share of a trim step, 0.5 by default                    trim step run
``clock``, ``clocks``   28 MHz and 14 clocks a conversion by default                          specification
======================= ===================================================================== ===============================================

Every function checks its inputs and raises ``ValueError`` on a table with too few points, a value that is
not finite, a count of nets other than 22, a decision sweep whose time does not fall with overdrive, or a
code outside 0 to 1023.

The model bench (document Model bench) fills every field at its own corner, as the Source column says. The
``adc_levels`` bench fills them differently, to compare the model with its own transistor codes (next
section).

Agreement with the transistor codes
-----------------------------------

``adc_levels`` converts five code-centre levels through the whole converter on transistors after
calibration, and then converts the same held inputs, ``v(ainp) − v(ainn)`` at each opening of the top
plates, with the model. It prints each model code beside the transistor code and ``model_agree_lsb``, the
largest difference, which the specification holds within 1 LSB. It reads no other bench's results.

======================= =====================================================================================
Field                   Where ``adc_levels`` takes it
======================= =====================================================================================
``*.threshold``         The run's own control nets and trim codes, read two clock periods after each opening
                        (the race) and eight periods after (A low-noise alone), set on the model bench's
                        comparator fixture: the preamplifier balance by Newton steps and two clocked runs
                        2 mV either side of it, interpolated where the latch output reaches 200 mV.
``array_p``,            The run's netlist: the units of each bottom-plate net valued with the corner's MIM
``array_n``             model, without mismatch, since the transient has none. Parasitic: the array's
                        top-plate wire estimate plus the pair's largest input capacitance at 1 MHz from the
                        same fixture.
``*.noise``             0: the transient is noiseless. The model's kT/C noise stays on, about 0.02 LSB,
                        drawn from a fixed seed.
``*.decision``          One regeneration law for both comparators, t = 0.5 ns + 60 ps ln(1 V / \|v\|), so
                        that the comparator further from its threshold steers the race. It orders the race
                        only; the redundancy of the steps takes either outcome of a close race.
``race_window``         0, so a tie goes to A.
``decision_budget``     1 s, so that no decision is metastable.
``tracking``            τ = 0: the inputs are steady at each opening.
``trim_step``,          Not used by a conversion; given because the parameters hold them.
``trim_range``
======================= =====================================================================================

The model's part is one comparator deck of three Newton solves, three AC points and six short transients,
and the conversion of five inputs. In ``signoff sim signoff/sar_adc.toml adc_levels`` at ss_cold, ss_hot
and ff_hot on commit 8eb3aba (an earlier tree of this revision, which did not land), run side by side with two other simulations, it took 36 to 39 CPU seconds a
corner. In the clean-clone run on commit 9c17d37 (an earlier tree of this revision, which did not land),
whose machine ran the unchanged benches at about half the speed of earlier runs, it printed 41 (tt), 72
(ss_cold), 61 (ss_hot) and 57 s (ff_hot) as ``model_cpu_s``, past the one CPU-minute a corner that it is
meant to add at ss_cold and ss_hot. With its deck on KLU it printed 14.5 (tt), 18.1 (ss_cold), 14.9
(ss_hot) and 17.4 s (ff_hot) in the clean-clone run on commit 2af6e1b.

Verification
------------

``tests/test_model.py`` holds known-answer cases, run with ``python3 -m pytest -q tests``:

=========================================== =======================================================================
Case                                        Known answer
=========================================== =======================================================================
ideal converter                             code = floor(x) at x = k + 0.1, k + 0.5, k + 0.9 for every code, and
                                            0 and 1023 beyond full scale
ideal sine, 4096 points, −0.5 dBFS          SNDR 61.46 dB within 0.1 dB, ENOB 9.917 within 0.02
race thresholds ±10 LSB                     every code still floor(x)
half b of step 4 at 19 units on both sides  DNL +1 below the first input of every range that takes d_5 = 1, −1
                                            below its end (for example codes 511 and 535), within 0.1, elsewhere
                                            within 0.1 of zero
sampler τ rising with level                 third harmonic (bin 1991) above −70 dBc, and below −80 dBc with a
                                            flat τ
race                                        2 LSB above the DAC with A at +4 and B at −4 LSB gives B's 1, a tie
                                            gives A's 0, swapped thresholds swap both
metastability                               3 µV from the low-noise threshold in comparison 11 counts one
                                            metastable decision with a 1 ns budget, none with 17.9 ns
replay without noise                        nearest code at every offset, residual within half a step; the sweep's
                                            worst is half a step plus the half-cell error, at ratios 0.45 and 0.55
replay with noise                           majority and closing trials: a null on a trial code ends on either
                                            side with equal chance, and a wrong bit-4 decision is corrected
replays beyond a limit                      none beyond 0.7 mV and nearly all beyond 1 nV without noise; a
                                            noisy B alone has a share between 0 and 1 beyond 1.2 mV
figures                                     SFDR and SNDR of a tone with known spurs, one at N/2; DNL and INL of
                                            a ramp histogram with one wide and one missing code, in both orders
garbled input                               one-point tracking table, NaN capacitance, 21 nets, codes outside
                                            0 to 1023, non-monotonic decision sweep: ``ValueError``
=========================================== =======================================================================
