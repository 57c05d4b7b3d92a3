Bias generator and switches
===========================

Three leaf cells are described here. ``bias`` makes the comparator tail currents, the trim reference
current and the top-plate common level VCM. ``tgate`` is the top-plate switch to VCM. ``dac_switch``
drives one bottom-plate net of the capacitor array, from the input while sampling and from VREF or
VSS during conversion. All three are xschem schematics in ``cells/`` and are simulated as schematics
with junction areas on every MOSFET.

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

Ports
~~~~~

======== ===== ======================================================================================
Port     Dir   Function
======== ===== ======================================================================================
``bot``  inout bottom-plate net
``in``   in    analog input of this side
``smp``  in    1: ``bot`` tracks ``in``; 0: ``bot`` is driven from VREF or VSS by ``bit``
``bit``  in    1: VREF, 0: VSS, while ``smp`` is 0
``VREF`` inout reference
``VDD``  inout supply of the switch drivers
``VSS``  inout ground and low reference
======== ===== ======================================================================================

Switches
~~~~~~~~

The input switch is an LVT transmission gate of 70 um NMOS and 180 um PMOS. Bottom-plate sampling
leaves its charge injection out of the sample, so its width is set by the tracking time constant alone,
and mostly by how that constant varies with the input. The NMOS weakens above 0.6 V and the PMOS
conducts only above about 0.9 V, so the resistance peaks at 0.85 V. The VREF switch is a 16 um
pfet_01v8 and the VSS switch a 2 um nfet_01v8, both at L = 0.15 um.

Every net uses the sizes of the largest, 228-unit net. Smaller nets settle faster. An open switch
loads its input with 0.12 pF at tt (0.13 pF at ss_cold), so the input of each side carries about
2.7 pF from 22 switches, which the input source must drive besides the array.

Drivers
~~~~~~~

The switch gates come from local VDD logic with feedback from each gate node, so that no switch closes
before the one it replaces has opened:

- ``pg`` (VREF switch, active low) is NAND(``bit``, ``sb``, ``ngb``).
- ``ng`` (VSS switch) is NOR(``bit``, ``sbb``, ``pgb``).
- ``tn`` and ``tp`` (input switch) follow NAND(``smp``, ``pg``, ``ngb``) through two inverters, the
  second sized 4/8 um for the 0.55 pF PMOS gate.
- ``sb`` is NOR(``smp``, ``tpx``), where ``tpx`` senses ``tp``, so the reference switches wait until
  the input PMOS, the last device to open, is off.

Every input combination gives one state, so the cell needs no reset.

Testbenches
-----------

========== ====================== ===========================================================================
Bench      Kind                   What it does
========== ====================== ===========================================================================
tgate_r    deck                   closed switch swept 0.9 V plus and minus 5 mV; open switch with the plate at
                                  0.35 and 1.45 V for leakage (``leak_na``, reported)
sampler    command, Python        one ``dac_switch`` on 228 cap_mim_m3_1 units plus 10 % wire estimate, top plate
                                  held at VCM; 10 mV steps through 50 Ohm at 25 levels from 0 to 1.2 V, then
                                  VSS, VREF, VSS and VREF with ``smp`` low and a return to tracking
bias_start deck with Python post  VDD ramped from zero over ``ramp_us``; one copy with VREF ramped with it and one
                                  with VREF present from the start, both through 10 Ohm; Gear integration
bias_loop  command, Python        Middlebrook voltage and current injection at the amplifier gate on ``sense``
========== ====================== ===========================================================================

``sampler`` fits each small step between 50 % and 2 % of its size, and each reference step between
10 % and 0.5 %, as a log-linear time constant (``sustrim.sampler.time_constant``). It also prints the
least gap between the conducting intervals of the three switches, judged at VDD/2 on their gates
(``dead_ps``).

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
tau_max_ns                      0.219   0.372   0.309   0.180   3 max
tau_spread_ns                   0.103   0.233   0.160   0.082   0.3 max
tau_vref_ns                     0.944   1.741   1.034   0.541
tau_vss_ns                      0.706   0.914   1.274   0.596
tau_ref_ns                      0.944   1.741   1.274   0.596   3 max
dead_ps                         148     234     221     102     0 min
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

The tracking time constant at ss_cold is 0.140 ns at 0 V, 0.372 ns at 0.85 V and 0.246 ns at 1.2 V.
On the build with the shared divider, three mismatch seeds moved ``settle_us`` at ss_hot to at most
0.522 us and ``phase_margin_deg`` at ff_hot by less than 0.4 degree. The seeds were not repeated on the
present build. ``sampler`` takes about 20 CPU seconds a corner, the others less.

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
- ``dac_switch`` has fixed sizes, so the input of each side is loaded with the switches of all 22 nets.
