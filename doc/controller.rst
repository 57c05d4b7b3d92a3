Controller
==========

``sar_ctrl`` (``rtl/sar_ctrl.sv``) sequences the converter. It calibrates the three comparator states
after reset, then runs one conversion every 14 clocks of the 28 MHz clock: the two comparators race
through comparisons 1 to 5, comparator A decides comparisons 6 to 11 alone in low-noise mode, and the
input is tracked for 2.5 clocks. The controller keeps the DAC level R (the number of P-side units at
VREF) in an adder, and precomputes both candidate words of every step, so a decision only selects
between them. Almost every register is clocked on the falling edge of ``clk``, the edge at which held
decisions are read. The top-plate switches open on a rising edge, and the latch clocks are ``clk``
gated by enables that change only while ``clk`` is low, so they rise with ``clk`` and never glitch.

Ports
-----

======================== ===== ======================================================================
Port                     Dir   Function
======================== ===== ======================================================================
``clk``                  in    28 MHz clock, 14 clocks a conversion
``rst_n``                in    asynchronous reset, active low, released on the second falling edge
``cal_en``               in    1: calibrate after reset; 0: load trim code 16 and convert at once
``test[2:0]``            in    0: normal; 1 to 6: hold one comparator state (see Test states)
``da``, ``db``           in    held decisions of comparators A and B, 1 when the input is above the
                               DAC plus the comparator's threshold
``winb``                 in    race result, 1 when B decided first in this comparison
``latch_a``, ``latch_b`` out   latch clocks
``mod_a``, ``ln_a``      out   preamplifier A mode: moderate, low-noise (both 0 is off)
``mod_b``, ``ln_b``      out   preamplifier B mode
``shift_a``, ``shift_b`` out   fixed +4 LSB branch on A, -4 LSB branch on B
``half_a``, ``half_b``   out   half-step search cell
``code_a[4:0]``          out   trim code of A
``code_b[4:0]``          out   trim code of B
``smp``                  out   input switches closed
``top``                  out   top-plate switches to VCM closed
``bit_p[21:0]``          out   P-side bottom-plate drive, 1 is VREF
``bit_n[21:0]``          out   N-side drive, always the complement of ``bit_p``
``dout[9:0]``            out   conversion result
``dvalid``               out   one-clock pulse when ``dout`` changes
``caldone``              out   calibration finished or skipped
======================== ===== ======================================================================

Conversion
----------

Bit 2k of ``bit_p`` is half a of step k and bit 2k+1 its half b, for k = 0 to 9 and step sizes of
228, 136, 68, 34, 18, 13, 7, 4, 2 and 1 LSB. Bit 20 is the termination unit at VREF and bit 21 the
one at VSS. Mid-scale (R = 512) has every half a at 1, every half b at 0, bit 20 at 1 and bit 21 at 0.
A decision of 1 after comparison k sets half b (R rises by the step), and a 0 clears half a (R falls
by the step). The result is R - 1 + d11, with R taken after ten steps and d11 the eleventh decision,
so it lies in 0 to 1023 for any input, over-range included. Decisions in comparisons 1 to 5 may be
wrong by 56, 12, 12, 12 and 10 LSB without changing the result.

Edges are numbered by the conversion counter, r for rising and f for falling.

============ ==========================================================================================
Edge         Action
============ ==========================================================================================
r0 to r4     both latch clocks rise: comparisons 1 to 5 race
r5 to r10    ``latch_a`` alone rises: comparisons 6 to 11
f0 to f4     the winner's decision (``winb ? db : da``) selects the next word; at f4 A goes to low-noise
             mode with TA_LN and no shift, and B is switched off
f5 to f9     ``da`` selects the next word
f10          ``dout`` takes R - 1 + ``da``, ``dvalid`` rises for one clock, ``smp`` and ``top`` close,
             A and B return to moderate mode with TA_MOD, TB_MOD and both shifts
r13          ``top`` opens: the sampling instant
f13          ``smp`` opens, the array returns to mid-scale
============ ==========================================================================================

``latch_b`` stays low from f4 to the next r0, so B can never steer comparisons 6 to 11 whatever
``winb`` says. The array keeps the word of comparison 10 from f9 to f13, while the input is tracked.

Calibration
-----------

With ``cal_en`` at 1 the controller calibrates three states in turn, and only the searching
comparator's latch clock runs. In the two moderate searches the other preamplifier runs as it does in
the race, so both have settled and draw their working currents: B is switched on with A at the start
of the bias wait, and A keeps its new code TA_MOD while B searches. B is off in the TA_LN search.

======== ================== ======= =========================== ========== ================
State    Searching          Shift   Other comparator            Array R    Target threshold
======== ================== ======= =========================== ========== ================
TA_MOD   A moderate         A on    B moderate, shift, code 16  508        +4 LSB
TB_MOD   B moderate         B on    A moderate, shift, TA_MOD   516        -4 LSB
TA_LN    A low-noise        off     B off                       512        0
======== ================== ======= =========================== ========== ================

During each search the half cell is on, so a trial code sits half a step below the threshold that
the same code gives in use. A decision of 1 keeps the bit under test, which makes the kept code the
one nearest to the null. The inputs are shorted by sampling with ``top`` closed over the mid-scale
word and ``smp`` open, then moving the array to R after ``top`` has opened. The steps of a search,
counted in falling edges j from the one that starts it, are listed below. A rising edge named in a
row comes half a clock before the falling edge of the same number.

======== ========================================================================================
j        Action
======== ========================================================================================
0        mode, shift and half cell of the state, trial code 10000, ``top`` closed over mid-scale
1        ``top`` opens at r2, after at least 1.5 clocks closed
2        array to R
3 to 5   decisions on bits 4, 3 and 2 (latch at r3 to r5), each read at its falling edge, which
         applies the next trial
5        ``top`` closes again and the array returns to mid-scale, clearing charge that the moving
         preamplifier drains coupled onto the plates
6        ``top`` opens at r7
7        array to R
8 to 13  moderate states: three decisions on bit 1 and three on bit 0, each bit taken by majority;
         TA_LN: one decision each at j = 8 and 9
14 to 17 moderate states: trials c+1, c, c+1, c around the kept code c. The code moves up when both
         c+1 trials decide 1 and down when both c trials decide 0, within 0 to 31
10, 11   TA_LN: trials c+1 and c, with the same rule on single decisions
17 (11)  the next state starts at this edge (its j = 0), and the kept code is stored one edge later
======== ========================================================================================

The closing trials catch a single wrong decision early in the search, which leaves the kept code
one step away from the nearest. Counted in falling edges after reset release, the states start at
17, 34 and 51, the first decision comes at r20 (at least 18.5 clocks after release, past the bias
settling), and ``caldone`` rises at edge 62 together with the first sampling. That is at most 62
clocks from reset release, against 64 allowed. After calibration the half cells are off.

With ``cal_en`` at 0 the codes stay at 16 with the half cells off, and the first sampling starts at
falling edge 3, two clocks after the synchroniser releases. ``caldone`` rises there as well, so the
test states are available without calibration. The conversions then carry the untrimmed offset of A's
low-noise state, a few LSB, and the race runs on untrimmed thresholds, which the redundancy covers.
The first conversion starts before the bias has settled (0.6 µs allowed from the supply), so only the
conversions from the second one on are specified. ``adc_sine`` runs with ``cal_en`` at 0 and prints the
offset of its fitted sine as ``offset_lsb``. In a transistor run at tt with the RTL controller and an
input at the centre of code 512, the first two conversions after reset both read 512.

Test states
-----------

A nonzero ``test`` is taken at the next conversion boundary (f10, or the end or skip of calibration).
The controller closes ``top`` over the mid-scale word with ``smp`` open, opens it 1.5 clocks later,
sets the array to R on the next falling edge, and from then on clocks only the selected comparator at
every rising edge. In states 1, 2, 4 and 5 the other comparator runs as in the race (moderate, its
calibrated code and its shift), and in states 3 and 6 B is off. A change of ``test`` is taken at the
next falling edge; 0 returns to conversions through a normal sampling phase, and another state starts
over. The value 7 is treated as 0.

==== ==================== ======== =========== ==== ===
test Comparator and mode  Code     Shift       Half R
==== ==================== ======== =========== ==== ===
1    A moderate           TA_MOD   ``shift_a`` 0    508
2    B moderate           TB_MOD   ``shift_b`` 0    516
3    A low-noise, B off   TA_LN    off         0    512
4    A moderate           16       off         1    512
5    B moderate           16       off         1    512
6    A low-noise, B off   16       off         1    512
==== ==================== ======== =========== ==== ===

Registers
---------

The trim codes found by calibration (TA_MOD, TB_MOD, TA_LN) and ``dout`` sit on gated clocks, one
latch-and-AND clock gate each, and load only when they change. The gates also pass the clock while the
first reset stage is low, so these registers take their reset value on a clock edge as well. Verilator
applies an asynchronous reset only on its falling edge, and a reset held low from power-up has none. Their data never move at the edge
that loads them: a kept code is stored one edge after its search ends, and R is steady at f10. The
reset synchroniser, the sequencer, R, the array word, the output codes and the modes are ordinary
falling-edge registers, and ``top`` is the AND of a falling-edge and a rising-edge register. The gate
netlist has 107 flip-flops and four latches.

Co-simulation wrapper
---------------------

``rtl/sar_ctrl_cosim.sv`` wraps the controller for ``d_cosim``, which is built with
``ngspice vlnggen`` into ``build/ctrl/sar_ctrl_cosim.so`` (``make ctrl-cosim``). ``d_cosim`` takes a
vector most significant bit first, and the Verilator shim of this ngspice handles at most 32 bits a
port, so the 78 outputs travel in three 26-bit vectors whose order the build checks.

Inputs, in ``d_cosim`` order (``inputs[8]`` first):

===== ====================================================================
Index Signal
===== ====================================================================
0     ``clk``
1     ``rst_n``
2     ``cal_en``
3 - 5 ``test[2]``, ``test[1]``, ``test[0]``
6 - 8 ``da``, ``db``, ``winb``
===== ====================================================================

Outputs, in ``d_cosim`` order (``outputs_0[25]`` first, then ``outputs_1`` and ``outputs_2``):

======= ============================================================================
Index   Signal
======= ============================================================================
0 - 9   ``latch_a``, ``latch_b``, ``mod_a``, ``ln_a``, ``mod_b``, ``ln_b``, ``shift_a``,
        ``shift_b``, ``half_a``, ``half_b``
10 - 14 ``code_a[4]`` to ``code_a[0]``
15 - 19 ``code_b[4]`` to ``code_b[0]``
20 - 23 ``smp``, ``top``, ``dvalid``, ``caldone``
24 - 33 ``dout[9]`` to ``dout[0]``
34 - 55 ``bit_p[21]`` to ``bit_p[0]``
56 - 77 ``bit_n[21]`` to ``bit_n[0]``
======= ============================================================================

``benches/ctrl_cosim.sp`` runs the wrapper with these models, behind a stand-in comparator, and
prints the codes of two conversions (``make ctrl-cosim-run``)::

    .model controller d_cosim simulation="$ROOT/build/ctrl/sar_ctrl_cosim.so" delay=100p
    .model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=100p fall_delay=100p
    .model bridge_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

Gate netlist
------------

``make ctrl-gates`` maps the controller onto sky130_fd_sc_hd with Yosys (``flow/gates.tcl``, typical
Liberty) and writes ``build/ctrl/sar_ctrl_gates.spice`` (``flow/gates_spice.py``), a subcircuit of the
kit's cells that runs with the kit's ``sky130_fd_sc_hd.spice``. Its ports are the inputs and outputs
in the order of the co-simulation tables above, bits most significant first and named without
brackets (``test2``, ``code_a4``, ``bit_p21``), followed by ``VDD`` and ``VSS``, to which every cell's
VPWR, VPB and VGND, VNB are tied. ``make ctrl-gates-run`` simulates it at tt on the cells' transistor netlists, with no extracted wiring, through two conversions
(``tb/ctrl_gates_tt.sp``) behind a stand-in comparator, with 10 fF on every output. The kit's
``spinit`` must be the run's ``.spiceinit``, because without it ngspice spends over 15 minutes
expanding the netlist.

=================================================== ==========================
Gate netlist at tt, 1.8 V, 27 C                     Result
=================================================== ==========================
cells (flip-flops, latches)                         941 (107, 4)
codes of two conversions, inputs 300.4 and 777.7    300 and 777
supply current over one conversion (14 clocks)      64.7 uA (117 uW)
CPU time for 1.25 us                                45 minutes
=================================================== ==========================

Verification
------------

``benches/ctrl_sim.py`` runs the Icarus bench ``tb/sar_ctrl_tb.sv`` around ``tb/sar_analog.sv``, a
behavioural converter: an ideal DAC from the array word, charge held from the top-plate opening, two
comparators with offsets, 1.2 mV trim steps, the half cell and the shifts, and a race by decision
time. The model also fails the run on a latch edge with the top plates closed, within 10 ns of an
array or trim move, or with the comparator's preamplifier off, on ``bit_n`` not the complement of
``bit_p``, on a conversion step that goes against the decision it should follow, and on sampling
with the array off mid-scale while ``smp`` is open. It also requires B off whenever A decides in
low-noise mode, and the other comparator running as in the race during a moderate search. The bench
prints ``failures`` and ``unknown_outputs``.

====================== ==============================================================================
Case                   Check
====================== ==============================================================================
reset                  every output known and at its reset value from power-up
skip_cal_sweep         ``cal_en`` 0: codes 16, conversions after two clocks, code = floor(x) for
                       x = k + 0.02, k + 0.5 and k + 0.98 over every code, 0.5, 1023.5, +-1.21 V and
                       beyond full scale (codes 0 and 1023, no wrap)
cal_sweep              the same inputs after a calibration to integer nulls
race_errors            the race winner decides wrongly at random within 10 LSB in comparisons 1 to 5
late_b_first           ``winb`` says B first, with ``db`` against ``da``, in comparisons 6 to 11
null_sweep             nulls of all three states swept in 0.05-step increments over +-15 steps, kept
                       code the nearest at every point; calibration within 64 clocks
null_sweep_early_error the same, with one early single decision near its threshold made wrong
test_states            the six test states against their table, then conversions again
reset_midway           reset during a conversion, then conversions again
====================== ==============================================================================

``benches/ctrl_flow.py`` runs the stock OpenROAD flow for sky130hd (``flow/config.mk``, two cores)
in ``build/ctrl/flow`` with slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) Liberty, then times
the routed layout with its extracted parasitics in one session per corner (``flow/sta.tcl``), and
prints the worst setup and hold slack of the two and the violations left by the detailed router.
``flow/constraint.sdc`` holds the 28 MHz clock, a 5% derate on cells and nets, and the port budgets.
The latch clocks are generated clocks on their ports, and ``da``, ``db`` and ``winb`` are timed
against them. A decision arrives at most 10 ns after its latch clock rises and stays valid at least
0.3 ns after it falls. The control outputs settle within 5 ns of the falling edge that launches them.
