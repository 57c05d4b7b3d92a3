Model bench
===========

The ``model`` bench fills the behavioural model's parameters (document Behavioural model, section
Parameters) from block runs at its own corner and then converts a tone with them. It is a command bench,
``benches/model.py``, listed in ``signoff/parts/model.toml`` with the cells ``cmp_pair``, ``bias``,
``dac_switch``, ``smp_driver`` and ``cdac_array``. The rows ``sndr`` (58 dB) and ``sndr_stretch`` (60 dB)
judge its ``sndr_db`` at every corner. ``make model`` runs it at tt.

Block runs
----------

The bench writes three decks in ``$SIGNOFF_DIR`` through ``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``. The
two comparator decks include the shared comparator fixture with a 1 kOhm source and 1 MOhm to the common
level, so the pair sees the array's 5.5 pF on each plate. The bench exits non-zero when ngspice reports an
error or any measurement fails.

=================== =========================================================================================
Parameter           How it is taken
=================== =========================================================================================
array nets          Units of every bottom-plate net of ``cdac_array`` read from the netlist (count, w and l of
                    each ``cap_mim_m3_1``), valued with the MIM model of the files that the header includes:
                    the area term ``sw_cap_mim_ca`` and width bias ``sw_cap_mim_dw`` of the corner and the
                    mismatch term ``sw_mm_cmim`` times ``mismatch_factor``. A missing term stops the bench.
                    Each mismatch seed draws every unit once (``draw_arrays``).
top-plate parasitic The array's top-plate wire estimate plus the pair's input capacitance, measured by an AC
                    analysis at 1 MHz at each state's balance, less the fixture's 5.5 pF. The largest of the
                    three states is taken.
noise               Each state's preamplifier ``.noise`` at its balance, weighted by the latch's integration
                    window, and the latch estimate, as the noise bench takes them (an estimate, since ngspice
                    has no periodic noise analysis), in each mode on A: low-noise with B off, moderate with
                    B moderate beside it. B is the same cell, and its moderate state takes A's moderate noise.
                    The latch runs clock only A, because the pair has one ground.
decision threshold  Two runs 2 mV either side of the balance with the state clocked as in use (both clocks
                    for the race states), interpolated where the latch output reaches 200 mV. A three-step
                    bisection about that estimate moved it by 5 uV at tt and 15 to 25 uV at ss_cold, and was
                    dropped to keep the bench within its CPU time.
decision times      Runs at ±0.1, 0.3, 3 and 30 mV from the decision threshold, from the latch clock at half
                    the supply to DONE. The slower sign is kept at each overdrive. The least overdrive stays
                    well beyond the threshold's uncertainty; below it the model extends the table with the
                    regeneration time constant of its first two points.
decision budget     Half a clock period (17.857 ns) less the latch clock buffer's delay from its source.
trim step and range Balances on A at codes 0, 15, 16 and 31, and at 16 with the search cell on, in each mode.
calibrated          ``calibration_sweep`` of the model with each mode's noise, step, range and half-step
thresholds          ratio, 161 untrimmed offsets with 25 replays each. Each state is placed at its target
                    (+4, −4 and 0 LSB at the top plates) plus its worst residual, the race states apart.
                    The share of replays that end beyond the calibrated offset's 1.2 mV is printed for
                    each state.
race window         A seven-step bisection over ±1.5 mV of input difference about the tie predicted from two
                    races in the threshold runs, each run started with the arbiter's latch holding A and
                    read from the side that the arbiter's mutex grants. The model gives B the race only
                    beyond the larger of the least lead of B's DONE with which B was captured and the
                    greatest with which A was. An overlap of the two up to 0.5 ps is taken, a larger one
                    stops the bench, and trials whose mutex is still halfway 2 ns after DONE are left
                    out and counted (``race_unsettled``).
tracking            The ``sampler`` bench's deck of one side (22 switches, its ``smp_driver`` and the array)
                    with the sampling input held high, stepped at seven levels from 0 to 1.2 V. The larger
                    time constant of the 228-unit and the 1-unit net is taken at each level. As in that
                    bench, the top plate is held through 2.2 Ohm from a 0.9 V source, not through the
                    top-plate switch and the bias cell's VCM. The switch adds a delay that does not vary
                    with the level, which the model leaves out and the datasheet adds from the row
                    ``top_switch_r``.
=================== =========================================================================================

Decisions near a threshold take a 10 ps step limit, which moves the threshold by 4 uV against 5 ps. The
runs at 3 and 30 mV take 20 ps. Every run after the threshold runs ends a set time after their DONE
edges: 0.6 ns for the decision runs, since a decision 30 uV from the threshold came 0.25 ns after DONE at
ss_hot, and 1.5 ns for the race. Near a tie ``winb`` settled up to 2.4 ns after DONE at ss_cold, so a race
trial whose ``winb`` is still between the logic levels at its end is left out of the window, and the bench
prints their count as ``race_unsettled``. The runs were shortened, B's noise taken from A and the
bisection of the decision threshold dropped to keep the bench within 5 CPU-minutes a corner: at ss_cold
the bench had taken 310 s, of which 189 s were the decision and race runs.

The race window is found differently from the ``race_window`` row's bench. That bench clocks B alone and
then A alone before each race, so that the arbiter's latch holds A, and it gave 2.04 ps at tt and 2.53 ps at
ss_cold in the clean-clone run on commit 35d76ac. Here an initial condition puts the latch in the same state
at the start of each run, and the side is read from the arbiter's mutex, whose grant the latch follows 0.5
ns later at ss_cold. The window came out at 1.71 ps at tt and 2.04 ps at ss_cold in ``signoff sim
signoff/sar_adc.toml model`` at those corners on commit 5bf5949, an earlier tree of this revision that
did not land. The model uses it only to give a close race
to A, and the redundancy of the race comparisons covers either outcome.

Model run
---------

The model converts 4096 points of a −0.5 dBFS tone at 2029/4096 of 2 MS/s once for each DAC mismatch seed
1 to 8, with comparator and kT/C noise drawn from seeds 101 to 108. ``sndr_db`` is the worst of the eight,
with the median and the best beside it. Word errors are codes more than 2 LSB from the ideal code of the
input held on the arrays, over all 32,768 words. The count rests on Gaussian comparator noise, and a count
of zero bounds the rate at about 9e-5 with 95 % confidence. Figures whose names start with ``model_``,
``sndr_``, ``sfdr_``, ``enob`` or ``word_`` come from the model, and the bench says so in its first lines.

Results
-------

From the clean-clone run of ``.ci/run`` on commit 2af6e1b (``signoff run signoff/sar_adc.toml``), with the
extracted pair and the bias, switch, driver and array cells from their schematics. The decision deck ran on
KLU. Every figure but the bench's CPU time is the same as in the clean-clone run of an earlier tree of this
revision (commit 9c17d37, which did not land), whose machine was slow and whose bench printed 207 to 296 CPU
seconds a corner.

=================================== ========= ========= ========= =========
Figure                              tt        ss_cold   ss_hot    ff_hot
=================================== ========= ========= ========= =========
SNDR, worst of 8 draws (dB, model)  60.98     61.03     61.03     60.82
SNDR, median (dB, model)            61.06     61.12     61.08     60.87
SNDR, best (dB, model)              61.11     61.13     61.10     60.91
SFDR, worst (dB, model)             80.95     78.97     80.39     81.19
ENOB, worst (model)                 9.837     9.846     9.845     9.811
word errors in 32,768 (model)       0         0         0         0
metastable decisions (model)        0         0         0         0
share of races steered by B (model) 0.888     0.890     0.889     0.884
worst residual, A low-noise (mV,    1.18      1.24      1.13      1.38
model)
worst residual, A moderate (mV,     1.15      1.07      1.14      1.17
model)
worst residual, B moderate (mV,     1.21      1.27      1.19      1.26
model)
share beyond 1.2 mV, A low-noise /  0 /       0.0002 /  0 /       0.0007 /
A / B moderate (model)              0 /       0 /       0 /       0 /
                                    0.0002    0.0002    0         0.0002
race spacing, least (mV, model)     14.10     14.47     14.53     13.46
race spacing, most (mV, model)      18.62     18.94     19.10     18.20
noise, A low-noise (mV)             0.169     0.147     0.178     0.200
noise, A moderate (mV)              0.272     0.238     0.291     0.323
decision at 0.1 mV, A low-noise /   1.046 /   1.897 /   1.620 /   0.763 /
A / B moderate (ns)                 1.067 /   2.047 /   1.623 /   0.777 /
                                    1.066     2.018     1.621     0.775
trim step, low-noise / moderate     1.407 /   1.493 /   1.348 /   1.338 /
(mV)                                1.381     1.454     1.348     1.342
trim range, low-noise / moderate    21.81 /   23.14 /   20.89 /   20.74 /
(mV)                                20.78     21.65     20.48     20.20
race window (ps)                    1.71      2.04      2.57      1.75
race trials left out, unsettled     0         2         0         0
decision budget (ns)                17.72     17.65     17.66     17.74
tracking time constant, worst (ns)  0.233     0.368     0.319     0.205
unit capacitance (fF)               5.445     6.790     6.790     4.304
unit mismatch (%)                   0.285     0.269     0.269     0.302
comparator input capacitance (pF)   0.362     0.355     0.356     0.369
bench CPU (s)                       93.8      114.1     105.0     94.7
=================================== ========= ========= ========= =========

The replay of the trim search with each mode's noise leaves a worst residual beyond the 1.2 mV that
``cmp_cal`` holds on the noiseless transient at tt (B, 1.21 mV), ss_cold (up to 1.27 mV) and ff_hot (A
low-noise, 1.38 mV), and at ff_hot it narrows the race spacing to 13.46 mV against the 14 mV of the
spacing row. These are the worst of 161 untrimmed offsets replayed 25 times each, not a rate. The model
converts with every state at its worst residual and with that spacing at once, and still gives 60.82 dB
at ff_hot. The share of replays that end beyond 1.2 mV, over the 4,025 replays of each state spread evenly
over the trim range, is at most 0.0007 (A low-noise at ff_hot, 3 replays) and 0.0002 (one replay) or
none elsewhere; it is the chance of a calibration beyond the limit for an untrimmed offset spread evenly
over the trim range, from the model and its noise figures, not from a transistor run.
