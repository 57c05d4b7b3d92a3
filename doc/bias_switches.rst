Bias generator and switches
===========================

Four leaf cells are described here. ``bias`` makes the comparator tail currents, the trim reference
current and the top-plate common level VCM. ``tgate`` is the top-plate switch to VCM. ``dac_switch``
drives one bottom-plate net of the capacitor array, from the input while sampling and from VREF or
VSS during conversion, and ``smp_driver`` drives the sampling phase of one side's switches. All four
are xschem schematics in ``cells/`` and are simulated as schematics with junction areas on every MOSFET.

Bias generator
--------------

Ports
~~~~~

=========== ===== ==================================================================================
Port        Dir   Function
=========== ===== ==================================================================================
``VREF``    in    1.2 V reference, feeds the VCM divider, the loop divider and the start-up assist
``vcm``     out   0.75 VREF, to the two top-plate switches
``ibias_a`` out   constant-gm tail reference for preamplifier A, sourced into the consumer's diode NMOS
``ibias_b`` out   the same for preamplifier B
``iref_a``  out   VREF/R trim unit reference for trim DAC A, sourced into the consumer's diode NMOS
``iref_b``  out   the same for trim DAC B
``VDD``     inout 1.62 to 1.98 V
``VSS``     inout ground
=========== ===== ==================================================================================

Beta multiplier
~~~~~~~~~~~~~~~

M3 (10/0.5) and M4 (eight of M3) run in weak inversion and R1 (res_high_po, 0.35 x 28.3 um, about
29 kOhm) carries the difference of their gate-source voltages, so the branch current is
n UT ln 8 / R1, 2.5 uA at tt. A pair in weak inversion fed from a copy of this current has a gm of
ln 8 / R1 times its share of the tail, so its gm follows the resistor. The PMOS mirror M1, M2 and the
outputs M9, M10 are 4/2 um. M1 works near the drain voltage that the consumers' diodes give the
outputs, so the outputs copy the core current closely.

The start-up inverter is M7 (half of M3) against two 0.42/19 um PMOS in series, which pass about
0.3 uA. While the core is off, M7 is off, ``su`` rises and M8 pulls the PMOS gate down until current
flows. A 50 fF MIM capacitor from VDD to ``su`` lifts it during a fast supply ramp, so the kick does
not wait for the weak pull-up. With the core running, ``su`` sits below 15 mV at every corner, so M8
is off. The pull-up is two devices in series because a 0.42/20 um pfet_01v8 stops the ss models with a
fatal parameter error, and a single 0.42/19 um device passes about 0.6 uA.

VREF/R loop
~~~~~~~~~~~

The loop forces half of VREF across R2 (res_high_po, 0.35 x 253 um, about 250 kOhm), so the unit
current is 2.4 uA at tt. R2 has the width of R1, so the ratio of the trim unit to the preamplifier gm
stays flat over corners. The amplifier is an NMOS-LVT pair (4/1 um) with an LVT mirror load (2/2 um)
and a 1 uA tail copied from the beta multiplier. It drives the gate of an LVT source follower M16,
whose drain current is mirrored by M17 to M19 (LVT, 8/4 um). Forcing VREF/2 rather than VREF keeps
about 0.2 V across the follower at ss_cold, where the mirror diode takes 0.8 V of the 1.62 V supply.

The reference ``loop_ref`` comes from a divider of its own, four res_high_po segments of 0.35 x 300 um
(about 300 kOhm each, 1.0 uA from VREF at tt), which nothing else loads. The trim unit current
therefore does not move with VCM, its start-up assist or the top-plate kicks. Two MIM capacitors of
about 1 pF, from VREF and from VSS, make ``loop_ref`` follow a VREF step at once. The upper one is
22.6 x 22 um against 22 x 22 um for the lower one, to make up for the gate of M12 and the resistors'
parasitics, which otherwise hold ``loop_ref`` 1.3 % low during a fast VREF ramp until the divider's
0.6 us time constant has passed. The pair also filters the divider's thermal noise.

The follower makes the R2 node low-impedance, so the amplifier output is the only slow node in the
loop. Its 0.25 pF of compensation is split between VDD (C3) and VSS (C2), so that a fast supply ramp
leaves the amplifier output near its working level. With the whole capacitor to VSS the 1 uA tail has
to slew the output up from ground, which takes most of the 0.6 us allowed for start-up.

VCM divider
~~~~~~~~~~~

Four equal res_high_po segments (2 x 244.8 um, about 40 kOhm each) divide VREF, and ``vcm`` is taken
above the lowest three. The divider draws about 7.5 uA at tt, and with the loop divider the cell takes
at most 9.4 uA from VREF at any corner (table below). VCM sees about 30 kOhm. The segments are 2 um wide
so that their mismatch moves VCM by about 0.25 mV (one standard deviation, from the kit's mismatch
terms).

C4, 21 MIM capacitors of 30 x 30 um (38 pF at tt), runs from VREF to ``vcm``. That is three times the
two top plates that hang on VCM while the top-plate switches are closed (12.8 pF at tt with their wire
estimate), so the decoupling and the plates divide a VREF ramp at 0.75 like the resistors, and VCM
follows VREF without waiting for the 30 kOhm. MIM and plates move together over corners, and by the
kit's area capacitance the ratio stays between 0.73 and 0.77. The total of about 51 pF on VCM also
divides the charge that the plates bring back when they close at f10, and the kick of the switches when
they open, by four against the plates alone.

Start-up assist
~~~~~~~~~~~~~~~

Through 30 kOhm the divider needs microseconds to recharge the plates, so an assist string of
res_high_po units (12 x 42.3 um, about 1.2 kOhm each) is switched across it at start-up: one unit from
VREF to ``vcm`` and three from ``vcm`` to VSS, the same 1:3 ratio as the four segments. The units are 12
um wide, so that by the kit's mismatch terms the assist's ratio differs from the divider's by about 0.35
mV at VCM (one standard deviation). While it is on it takes about 0.25 mA from VREF and VCM settles with
a time constant of about 50 ns.

The switches are all at ``vcm``, so they see the same voltages and their resistances keep the 1:3
ratio: three LVT PMOS of 88/0.35 um (M20 to M22) join the upper unit and one of 92/0.35 um (M23) the
lower three. The lower one is 5 % wider because it carries the same current with a third of the width
and so drops three times the voltage. With the assist on, VCM is within 0.9 mV of 0.75 VREF at every
corner (0.85 mV high at ss_cold). The switch wells are on VREF, so a reference that is present before
VDD forward-biases none of them. The far ends of the string are dead ends once the switches are off,
and the string draws no current.

The cell releases the assist itself once its loop regulates. M25, a quarter of the iref mirror, is
compared at ``loop_ok`` with M26, which copies 0.12 of the core current. ``loop_ok`` goes high when
iref passes about half of the tail current. The settled iref is at least 0.75 of the tail current at
every corner, so the check cannot stay low in a working cell. ``loop_ok_n`` then lets a 0.42/8 um PMOS
charge C7 (0.35 pF), which gives VCM time to settle and is slower at low VDD. After a 0.1 us ramp the
assist lets go 0.28 us (ff_hot) to 0.60 us (ss_cold) from the start of the ramp. Four inverters follow.
``assist`` falls first and ``assist_n`` then switches the PMOS off within a few nanoseconds. A fast edge
is needed, because on a slow one the upper switch, whose source is near VREF, stays on after the lower
one and pulls VCM up (9 to 17 mV at tt for edges of 5 to 20 ns).

The switches leave their channel charge on VCM as they open, 7 mV at tt without correction. M24, a
340/0.35 um LVT PMOS with source and drain on ``vcm``, is driven by ``assist`` and takes that charge
back as it turns on. The step at release is 0.24 mV or less at every corner. Once released, the switch
gates sit at VDD, at least 0.42 V above their sources. At the end of the run VCM is within 0.06 mV of
0.75 VREF at tt, ss_hot and ff_hot (``vcm_offset_mv``). At ss_cold 0.31 mV is left, which is the
assist's own 0.85 mV decaying through the divider.

On a 20 us ramp the assist lets go when VDD is 1.07 to 1.27 V, while VREF is still rising. Until VDD
passes VREF plus a threshold the upper switches stay partly on and hold VCM up to 33 mV high (ff_hot),
and the divider and C4 bring it back to within 0.52 mV by the end of the ramp.

In the calibration testbench the top plates first open 0.750 us after the start of the supply ramp.
With two mismatch seeds at tt, VCM was then 0.36 and 0.41 mV below its level at the end of the run,
and ``loop_ref`` 0.43 and 0.44 mV above its own (``signoff sim signoff/sar_adc.toml cmp_cal --corner tt
--samples 2``, the comparator pair extracted and the other cells from their schematics). The same run
gave a calibrated offset of 0.63 and 0.59 mV, a spacing of 16.67 and 16.73 mV and 61.71 clocks of
calibration. ``cmp_cal`` prints these as ``vcm_open_v``, ``loop_ref_open_v``, ``vcm_error_mv`` and
``loop_ref_error_mv``, read 1 ns before the first fall of the controller's ``top`` after reset. It was
not run at the other corners.

Operating point
~~~~~~~~~~~~~~~

The outputs were loaded as in the ``bias_start`` testbench. The table gives node voltages of the copy
with VREF present from the start at the end of a 3 us transient after a 0.1 us supply ramp (deck of
``signoff sim signoff/sar_adc.toml bias_start --corner CORNER``, schematic, with these nodes written
out).

============ ======= ======= ======= ======= =======================================
Node         tt      ss_cold ss_hot  ff_hot  Note
============ ======= ======= ======= ======= =======================================
``vn``       0.580   0.621   0.541   0.522   NMOS gate of the core
``vp``       0.604   0.373   0.515   0.866   PMOS gate of the core
``vs``       0.073   0.061   0.090   0.094   across R1
``su``       0.010   0.006   0.006   0.013   start-up off
``tail``     0.147   0.105   0.173   0.203   amplifier tail drain
``amp_out``  1.212   1.257   1.181   1.153   follower gate
``mirror``   1.111   0.798   0.995   1.472   follower drain
``sense``    0.601   0.594   0.599   0.608   R2 node, 0.600 target
``loop_ref`` 0.600   0.600   0.600   0.600   loop reference
``loop_ok``  1.743   1.588   1.549   1.863   loop check, high once iref regulates
``delay``    1.800   1.620   1.620   1.980   delay capacitor, charged
``assist_n`` 1.800   1.620   1.620   1.980   switch gates, assist released
============ ======= ======= ======= ======= =======================================

Currents and power
~~~~~~~~~~~~~~~~~~

The currents are into the ``bias_start`` loads, 3 us after a 0.1 us ramp
(``signoff sim signoff/sar_adc.toml bias_start --corner CORNER``, schematic, figures of the 0.1 us ramp).

================== ======= ======= ======= =======
Figure             tt      ss_cold ss_hot  ff_hot
================== ======= ======= ======= =======
ibias (uA)         2.501   1.923   2.657   3.501
iref (uA)          2.400   2.182   2.064   2.647
iref x UT / ibias  24.8    24.8    25.6    25.0
vcm (V)            0.9000  0.9003  0.9000  0.8999
VREF current (uA)  8.513   7.706   7.182   9.424
VDD power (uW)     33.4    24.5    29.4    48.1
VREF power (uW)    10.2    9.2     8.6     11.3
================== ======= ======= ======= =======

``ibias`` spans -23 % to +40 % of its tt value because it is PTAT over a resistor. ``iref`` spans -14 %
to +10 %. The product in the third line (mV) is the trim step up to a constant, and stays within 4 %
of its tt value at every corner. Both are unchanged from the build with the shared divider. Three
mismatch seeds at ss_hot gave a standard deviation of 2.7 % on ``iref`` and 2.0 % on ``ibias``, mostly
from the output mirrors (run on the build with the shared divider, not repeated). The loop check and
its delay add about 0.5 uW to the VDD power.

Top-plate switch
----------------

``tgate`` (ports ``a b en enb VDD VSS``) is an LVT transmission gate, a 24 um PMOS (L = 0.35 um, the
least the LVT PMOS allows) and a 4 um NMOS. At 0.9 V and ss_cold both devices are close to threshold,
and the PMOS carries most of the current. The switch is closed with ``en`` at VDD and ``enb`` at VSS.

Bottom-plate switch
-------------------

``dac_switch`` connects one bottom-plate net of the capacitor array to the input while the array tracks,
and to VREF or VSS during conversion. Its device widths follow the subcircuit parameter ``units``, the
net's count of unit capacitors (default 228). The sampling phase is common to all 22 nets of a side, so
one ``smp_driver`` a side drives the input-switch gates of every net and a reference enable. The 22
switches of a side, their lines and the line wiring estimate are in ``spice/bottom_switches.spice``,
which ``scripts/gen_switches.py`` writes, and ``adc_core`` places one ``smp_driver`` and one
``bottom_switches`` a side behind the controller's ``smp`` buffer.

Ports
~~~~~

``dac_switch``:

========== ===== ===================================================================================
Port       Dir   Function
========== ===== ===================================================================================
``bot``    inout bottom-plate net
``in``     in    analog input of this side
``tn``     in    input NMOS gate, high while tracking
``tp``     in    input PMOS gate, low while tracking
``refen``  in    1: the reference switches follow ``bit``; 0: both are open
``refenb`` in    complement of ``refen``
``bit``    in    1: VREF, 0: VSS, while ``refen`` is 1
``VREF``   inout reference
``VDD``    inout supply of the gate logic
``VSS``    inout ground and low reference
========== ===== ===================================================================================

``smp_driver``:

========== ===== ===================================================================================
Port       Dir   Function
========== ===== ===================================================================================
``smp``    in    1: track, 0: convert, from the controller through a ``buf_4``
``tn``     out   input NMOS gates of the side's 22 nets
``tp``     out   input PMOS gates of the side's 22 nets
``refen``  out   reference enable of the side's 22 nets
``refenb`` out   its complement
``VDD``    inout supply
``VSS``    inout ground
========== ===== ===================================================================================

Switches
~~~~~~~~

The input switch is an LVT transmission gate, 70 um NMOS (L = 0.15 um) and 180 um PMOS (L = 0.35 um) on
the 228-unit net. Bottom-plate sampling leaves its charge injection out of the sample, so its width is
set by the tracking time constant alone, and mostly by how that constant varies with the input. The NMOS
weakens above 0.6 V and the PMOS conducts only above about 0.9 V, so the resistance peaks near 0.85 V.
The VREF switch is a 16 um pfet_01v8 and the VSS switch a 2 um nfet_01v8, both at L = 0.15 um.

Smaller nets scale these widths down, so that every net tracks and settles with about the same time
constants. The reference switches scale with ``units``/228 and stop at the kit's 0.42 um. The input
switches scale with (``units`` + 0.5)/228.5, because the switch junctions and wiring of the smallest
nets add about half a unit of capacitance: scaled with ``units`` alone, the 1-unit net's PMOS of
0.79 um gave a spread of 0.308 ns at ss_cold. Fingers are at most 5 um (input NMOS), 15 um (input
PMOS) and 8 um (VREF), the finger widths of the 228-unit net, and every finger lies inside the kit's
model bins. The widths are expressions of ``units`` in the schematic. The parameter is declared on the
``.subckt`` line through the format of ``cells/dac_switch.sym``, because sign-off keeps no ``.param``
line of a schematic.

======= ================= ================= ============= ========
Units   Input NMOS (um)   Input PMOS (um)   VREF (um)     VSS (um)
======= ================= ================= ============= ========
228     14 x 5            12 x 15           2 x 8         2
136     9 x 4.65          8 x 13.44         2 x 4.77      1.19
68      5 x 4.20          4 x 13.49         4.77          0.60
34      3 x 3.52          2 x 13.59         2.39          0.42
18      2 x 2.83          14.57             1.26          0.42
13      4.14              10.63             0.91          0.42
7       2.30              5.91              0.49          0.42
4       1.38              3.54              0.42          0.42
2       0.77              1.97              0.42          0.42
1       0.46              1.18              0.42          0.42
======= ================= ================= ============= ========

A side carries 317 um of input NMOS and 815 um of input PMOS gate, against 1540 um and 3960 um when every
net had the 228-unit switch. With all switches open the input of a side is loaded with about 0.53 pF at
tt (``cin_open_pf``), against 2.7 pF before.

Gate logic
~~~~~~~~~~

Each net decodes its reference switches from ``bit`` and the enable, with 12 transistors:

- ``pg`` (VREF switch, active low) is NAND(``bit``, ``refen``). Its devices scale with the VREF switch,
  1.26 um in series and 0.84 um in parallel on the 228-unit net, and 0.42 um from 68 units down.
- ``pgb`` is NOT(``pg``), a minimum inverter.
- ``ng`` (VSS switch) is NOR3(``bit``, ``refenb``, ``pgb``), a 0.84 um PMOS stack, 1.68 um NMOS on ``bit``
  and 0.42 um on the other two inputs.

When ``bit`` falls, the VSS switch waits for ``pgb``, so for the VREF switch to open. The 16 um VREF
gate is eight times the load of the 2 um VSS gate, and without this interlock the two would conduct
together for about 0.1 ns. When ``bit`` rises there is no interlock: ``ng`` falls through the single
1.68 um NMOS while ``pg`` falls through two devices in series with ``bit`` at the bottom, so the VSS
switch opens first on every net. With a 0.42 um NMOS on ``bit`` the two overlapped by 12 ps at tt.

Sampling driver
~~~~~~~~~~~~~~~

``smp_driver`` sequences both edges of the sampling phase for the whole side. When tracking starts,
``refen`` falls and ``refenb`` rises at once, and the input switches close only when the driver sees
``refen`` low and ``refenb`` high (``track_b`` is NAND3(``smp``, NOT ``refen``, ``refenb``)). When
tracking ends, ``tn`` falls and ``tp`` rises, and the reference enable returns only when the driver sees
``tn`` low and ``tp`` high (``conv_b`` is NAND3(NOT ``smp``, ``tn_low``, ``tp``)). ``tn`` is sensed by an
inverter with a 0.42 um PMOS and a 1.68 um NMOS, whose threshold lies near that of the input NMOS. The
driver senses its own outputs, so the delay along the lines is covered by the sense gate, the NAND3 and
the output stages, and the bench shows it.

========== ===================== ====================================================================
Output     Stages from the NAND3 Load a side (estimate)
========== ===================== ====================================================================
``tn``     three, last 16/12 um  317 um LVT NMOS gate and the line, about 0.9 pF
``tp``     two, last 40/16 um    815 um LVT PMOS gate at L = 0.35 um and the line, about 3 pF
``refen``  three, last 12/6 um   22 NAND inputs and the line, about 0.35 pF
``refenb`` two, last 12/6 um     22 NOR3 inputs and the line, about 0.35 pF
========== ===================== ====================================================================

The wide PMOS on ``tp`` opens the input switches quickly at the end of tracking, which is the edge that
delays the first reference step. Bottom-plate sampling is unchanged: the top-plate switches open first
(the controller's rising edge 13) and the input switches at the falling edge 13, so the driver's edge
rate, its skew and the input switches' charge injection stay out of the sample.

Until the array is drawn, each of the four lines carries a wiring estimate of 0.3 pF and 30 Ohm from
the driver to the farthest net, in one RC segment a net. The nets are placed in order of size from the
driver, the smallest nearest, so that the largest VREF gate sees the whole line delay.

Testbenches
-----------

========== ====================== ===========================================================================
Bench      Kind                   What it does
========== ====================== ===========================================================================
tgate_r    deck                   closed switch swept 0.9 V plus and minus 5 mV; open switch with the plate at
                                  0.35 and 1.45 V for leakage (``leak_na``, reported)
sampler    command, Python        each switch of the 228-unit and the 1-unit net swept for its threshold; then
                                  one side (``smp_driver``, ``bottom_switches`` and ``cdac_array``) with the
                                  top plate held at VCM; 10 mV steps at 25 levels from 0 to 1.2 V, then three
                                  reference steps with ``smp`` low and a return to tracking
bias_start deck with Python post  VDD ramped from zero over ``ramp_us``; one copy with VREF ramped with it and one
                                  with VREF present from the start, both through 10 Ohm; Gear integration
bias_loop  command, Python        Middlebrook voltage and current injection at the amplifier gate on ``sense``
========== ====================== ===========================================================================

``sampler`` runs two decks a corner. The first finds each switch's own threshold, the gate voltage at
which the switch starts to conduct. Each switch of the 228-unit and the 1-unit net sits on its own copy
of the cell with VREF across it and its terminals where it conducts soonest (an NMOS with its source at
VSS, a PMOS with its source at VREF), and its gate is swept from VSS to VDD in 5 mV steps. ``pg`` and
``ng`` are forced over the cell's own logic by a voltage-controlled source. The threshold is the gate
voltage at which the switch current, less its current with the gate fully off, reaches 0.1 % of its
fully-on current (``sustrim.sampler.conduction_threshold``, printed as ``threshold_GATE_NET_v``).

The second deck holds one whole side: its ``smp_driver``, the 22 switches on their lines with the wiring
estimate, and the array. The input is driven through 11 Ohm and the top plate held at VCM through
2.2 Ohm, which give the whole side the time constants that 50 and 10 Ohm gave the largest net alone in
the earlier bench. Through 50 Ohm the source alone would add about 0.25 ns to every net. The 228-unit
net ``bot0`` is the farthest from the driver and the 1-unit net ``bot21`` the nearest. ``bot0`` is
released onto VSS and then steps to VREF, VSS and VREF, and ``bot21`` takes the opposite references, so
every handover of both nets happens once. The other nets hold their bits (odd nets at 1).

Each small step is fitted between 50 % and 2 % of its size, and each reference step between 10 % and
0.5 %, as a log-linear time constant (``sustrim.sampler.time_constant``). The switches' conducting
intervals are taken at their own thresholds on the gates at each net's tap. ``dead_NET_ps`` is the least
gap between the input, VREF and VSS switches of one net, and ``dead_side_ps`` the least gap between any
input switch and any reference switch of the two nets, which holds the delay along the lines
(``sustrim.sampler.side_dead_time``). ``dead_ps`` is the least of the three. ``skew_ps`` is the largest
time between the crossings of VDD/2 at the nearest and the farthest tap of the four lines (reported).
``cin_open_pf`` is the charge that a 0.1 V step at 0.55 V draws while every switch is open, over 10 ns
less the leakage at the end, divided by the step (``sustrim.sampler.step_charge``, reported).

``bias_start`` loads each tail output with a 2/1 um diode and 16 more gates of that size, each trim
output with a 1/2 um diode and 40 more gates, and VCM with two closed top-plate switches onto 1024
units and 0.8 pF each, starting from zero. The settling time is taken from the supply reaching 99.9 %
of its level to the last entry into a 1 % band around the mean of the last 100 ns, for every output of
both copies (``sustrim.loop.settle_time``). A final value outside a plausible window (1 to 6 uA for
``ibias``, 1.2 to 4.8 uA for ``iref``, 0.7 to 0.8 VREF for VCM) prints no figure, so a core that did
not start fails the row. On the 20 us ramp every output is inside its band before the supply is, so
the figure is 0. The bench also prints the VREF current of the settled copy with VREF present from the
start (``vref_ua``), its VCM less 0.75 of its VREF pin (``vcm_offset_mv``), and the time at which each
copy's ``assist_n`` last rises through VDD/2 (``release_ramp_us``, ``release_fixed_us``,
``sustrim.loop.release_time``). An assist that is still on at the end of the run fails the bench.

``bias_loop`` copies the ``bias`` subcircuit from the netlist under test and moves the one MOSFET gate
on ``sense`` to a new port, then injects at that point in two copies of the circuit. The loop gain is
combined from both ratios (``sustrim.loop.middlebrook``), and the phase margin is the least over every
unity-gain crossing.

Results
-------

Each row was run with ``signoff sim signoff/sar_adc.toml BENCH --corner CORNER``, on the schematics.

=============================== ======= ======= ======= ======= ========
Figure                          tt      ss_cold ss_hot  ff_hot  Limit
=============================== ======= ======= ======= ======= ========
r_top_kohm                      0.362   0.933   0.644   0.243   1.5 max
leak_na (reported)              0.005   0.005   0.96    0.009
tau_max_ns                      0.239   0.382   0.325   0.205   3 max
tau_spread_ns                   0.124   0.244   0.177   0.108   0.3 max
tau_ref_ns                      0.949   1.749   1.278   0.600   3 max
dead_ps                         35.4    56.3    48.8    22.1    0 min
settle_us, 0.1 us ramp          0.154   0.210   0.194   0.140   0.6 max
settle_us, VREF fixed, 0.1 us   0.136   0.182   0.171   0.114
settle_us, 20 us ramp           0       0       0       0       0.6 max
release_ramp_us, 0.1 us ramp    0.377   0.598   0.583   0.284
vref_ua (reported)              8.513   7.706   7.182   9.424
vcm_offset_mv, 0.1 us ramp      0.030   0.311   0.054   -0.025
phase_margin_deg                83.5    86.0    84.6    80.4    60 min
unity_mhz                       4.72    3.24    3.78    6.77
dc_gain_db                      33.9    32.8    32.4    34.2
=============================== ======= ======= ======= ======= ========

On the build with the shared divider, three mismatch seeds moved ``settle_us`` at ss_hot to at most
0.522 us and ``phase_margin_deg`` at ff_hot by less than 0.4 degree. The seeds were not repeated on the
present build. ``sampler`` takes 60 to 80 CPU seconds a corner, the others less.

The sampler rows hold the worse of the two nets. Each net's own figures follow, from the same runs.

=============================== ======= ======= ======= ======= ========
Figure                          tt      ss_cold ss_hot  ff_hot  Limit
=============================== ======= ======= ======= ======= ========
tau_max_u228_ns                 0.239   0.382   0.325   0.205   3 max
tau_max_u1_ns                   0.236   0.382   0.322   0.203   3 max
tau_spread_u228_ns              0.124   0.244   0.177   0.108   0.3 max
tau_spread_u1_ns                0.120   0.244   0.174   0.107   0.3 max
tau_vref_u228_ns                0.949   1.749   1.037   0.544   3 max
tau_vss_u228_ns                 0.708   0.914   1.278   0.600   3 max
tau_vref_u1_ns                  0.176   0.318   0.223   0.102   3 max
tau_vss_u1_ns                   0.023   0.032   0.043   0.020   3 max
dead_u228_ps                    43.1    61.2    50.3    28.2    0 min
dead_u1_ps                      35.4    56.3    48.8    22.1    0 min
dead_side_ps                    225.6   357.4   232.4   138.1   0 min
skew_ps (reported)              21.1    17.8    33.9    37.4
cin_open_pf (reported)          0.532   0.570   0.591   0.485
threshold_pg_u228_v             0.646   0.481   0.792   0.955
threshold_ng_u228_v             0.580   0.646   0.521   0.481
threshold_tn_u228_v             0.489   0.569   0.450   0.382
threshold_tp_u228_v             0.909   0.742   1.006   1.145
=============================== ======= ======= ======= ======= ========

At ss_cold the tracking time constant of the 228-unit net is 0.138 ns at 0 V, 0.382 ns at 0.85 V and
0.263 ns at 1.2 V. The least gap of every corner is that of the 1-unit net when ``bit`` rises, where
the VSS switch opens only by the speed of its NOR3 over the NAND.

The sized switches were also run through the whole converter once, with ``signoff sim
signoff/sar_adc.toml adc_levels --corner tt -j 1`` on the extracted pair and the other cells from their
schematics. All five codes (51, 281, 512, 742 and 972) came out exact, with ``error_lsb`` 0, no wrong
race winner, races won 4 by A and 2 by B, and no late clock edge on B. The run took 795 CPU seconds, and
ngspice held at most 1.30 GB (its peak resident size, read while it ran). The switches and drivers now
hold 780 transistors, against 1672 before. That run was at tt alone; every clean-clone run of ``.ci/run``
since runs ``adc_levels``, ``cmp_cal``, ``adc_sine`` and ``adc_power`` on the sized switches (README,
section Results), and the crossings were rerun with ``make crossings`` (document Crossings).

Corners outside the lock
~~~~~~~~~~~~~~~~~~~~~~~~

``tgate_r``, ``sampler``, ``bias_start`` (0.1 us ramp) and ``bias_loop`` were run once outside CI, with
kit headers made for the crossings. Every block worked at each of them. The settle and phase margin
columns come from the build with the shared divider and without the assist, and have not been rerun.

=============================== ========== =========== ========== ======== ============
Crossing                        r_top_kohm tau_spread  tau_ref    settle   phase margin
=============================== ========== =========== ========== ======== ============
ff, 1.62 V, 110 C, R and C low  0.394      0.107 ns    0.695 ns   0.277 us 80.9 deg
ff, 1.62 V, -20 C, R and C low  0.418      0.099 ns    0.709 ns   0.262 us 82.7 deg
ss, 1.62 V, -20 C, R and C low  0.933      0.172 ns    1.193 ns   0.260 us 84.1 deg
ff, 1.98 V, 110 C, R and C high 0.243      0.080 ns    0.878 ns   0.522 us 83.3 deg
=============================== ========== =========== ========== ======== ============

The ``tau_spread`` and ``tau_ref`` columns come from the earlier ``dac_switch`` with the 228-unit sizes
on every net, and were not run again for the sized switches.

Note that at ff, 1.62 V and 110 C the open top-plate switch leaks 100 nA with the plate at 1.45 V,
because the LVT PMOS gate is then only 0.17 V above the plate. This lasts only while the plate is near
the top of its swing in the first comparisons, and it is not covered by a row.

Limitations
-----------

- The VCM decoupling is 19,000 um2 of MIM, about four times the area of the two arrays' units.
- While the start-up assist is on, the cell takes about 0.25 mA from VREF for up to 0.6 us after a fast
  supply ramp, and longer on a slow one.
- On a slow supply ramp the assist lets go before VREF has settled, and VCM is off by up to 33 mV for a
  few microseconds (section Start-up assist).
- ``iref`` mismatch (2.7 % standard deviation from three seeds) is set by the 8/4 um LVT mirror. A
  larger mirror would need more headroom than the follower has at 1.62 V.
- The lines of ``smp_driver`` carry an estimate of 0.3 pF and 30 Ohm each, and the nets are placed
  smallest first. The drawn array will replace both, and the sampler must be run on it again.
