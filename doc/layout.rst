Comparator pair layout
======================

``cmp_pair`` (comparator A, comparator B and the race arbiter) is drawn in Magic by the Tcl script
``layout/cmp_pair.tcl``. Every device comes from the kit's own generator (``magic::gencell`` with the
``sky130::sky130_fd_pr__*`` device procedures of ``sky130A.tcl``), with its size read from the leaf netlists
that xschem writes (``build/xschem/CELL.spice``) and its connections from the hierarchy of
``spice/cmp_pair.spice`` and ``spice/comparator.spice``. The script itself lists the rows, the order of the
devices in each row and the matching patterns, and wires them with ``box``, ``paint`` and ``label``.

.. image:: img/cmp_pair.png
   :width: 100%

Building and checking
---------------------

======================================== =================================================================
Command                                  Result
======================================== =================================================================
``make layout`` (part of ``make all``)   ``build/layout/cmp_pair.gds``, and ``build/layout/cmp_pair_lvs.spice``,
                                         the netlist that LVS compares with
``make layout-png``                      ``doc/img/cmp_pair.png`` (KLayout through ``$PYTHON_EXE``,
                                         ``scripts/layout_png.py``)
``signoff extract signoff/cmp_pair.toml  LVS alone, in seconds, and ``build/extracted/cmp_pair.spice``
cmp_pair``
``signoff run signoff/cmp_pair.toml``    DRC (KLayout deck and Magic's full rules), LVS, extraction, the
                                         ``pair_decide`` row at four corners and the planted fault
======================================== =================================================================

The LVS netlist is ``spice/cmp_pair.spice``, ``spice/comparator.spice`` and the four leaf netlists. The
schematic benches simulate the same netlist, so the SPICE levels carry no wire estimates. In the converter's
configuration the cell lists the layout, and every comparator bench runs on the extraction.

Floorplan
---------

The block is 234.5 um wide and 284.3 um high. Rows run across it from bottom to top; A is on the left half and
B is its mirror image on the right half. Each row has a channel of metal2 tracks below it (gates, the lower
ends of resistors, the row's tap) and one above it (sources and drains, the upper ends of resistors).

===== ============================================================================ ===================
Rows  Contents                                                                     Device height
===== ============================================================================ ===================
0-7   trim DAC current units of A and B (nfet_01v8, W 0.42, L 12), 10 a row, and   0.99 um
      a dummy at each end of every row
8     trim DAC switches and logic, preamplifier tail mirror (units of W 4, L 1),   4.57 um
      tail switches and mode logic, n-channel
9     trim DAC and preamplifier logic, preamplifier load switches, p-channel       2.81 um
10    res_high_po resistors of both preamplifiers and both trim DACs, one row,     48.16 um
      two dummies at each end
11-12 preamplifier input pairs of A and B, cross-quad, a dummy at each end         6.82 um
13    latch cores, n-channel: tail, input pair, cross-coupled pair, x/y inverters  2.57 um
14    latch cores, p-channel: cross-coupled pair, resets, x/y inverters, and the   3.81 um
      trim DAC's output switches beside each core
15    set-reset stages and done gates, p-channel; race arbiter in the middle       2.49 um
16    set-reset stages and done gates, n-channel; race arbiter in the middle       2.31 um
===== ============================================================================ ===================

Wiring:

* a device's terminal reaches its net's track through a vertical metal1 stub and a via1; the fingers of a
  device's gate are joined by a metal1 bar;
* a channel's tracks are packed by interval (a net has one track in a channel, and nets that do not overlap
  share one); the preamplifier outputs lie nearest the row, then the latch nets;
* a net found in more than one channel, and every port, has its own vertical metal3 trunk, joined to its
  tracks through via2; ports run to the nearer edge of the block (top or bottom); the latch nodes x and y
  take their trunks first after inp, inn and the latch clocks;
* inp and inn each have a VSS guard trunk two trunk pitches to either side over their whole length, so the
  nearest other trunk is 2.8 um away behind a grounded one;
* VDD and VSS have 2 um metal3 trunks at both sides and a 0.8 um track in every channel that needs them;
  every row has its own tap strip (substrate tap in n-channel and resistor rows, well tap in p-channel rows,
  whose well covers the row). There is one VSS for the whole pair.

Matching
--------

Input pairs
  Each input device (W 50, L 0.5) is drawn as four units of two fingers of 6.25 um (five fingers cannot share
  a centroid). The 16 units of A and B form a cross-quad in two rows, A and B interleaved around one centre::

      lower row:  d  A1 B1 A2 B2 A1 B1 A2 B2  d
      upper row:  d  B2 A2 B1 A1 B2 A2 B1 A1  d

  (A1 is A's inp device, A2 its inn device, d a dummy). Every device's four units have the same centroid.

Trim DAC units
  The 80 units (per comparator 8 for the iref diode and 8, 8, 8, 4, 2, 1, 1 for the current sources) form an
  8 x 10 checkerboard, A on one colour and B on the other. Every group is point-symmetric about the centre
  of the array; the two single units c6 and c7 take one symmetric pair of cells. Each row ends in a dummy at
  both sides.

Resistors
  The preamplifier loads (87 um and 58 um) and the trim DAC's resistors (65 um and 176 um) are drawn in
  series segments of 43.5, 29, 32.5 and 44 um, in one row that is mirror-symmetric about the centre of the
  block: one half of every resistor's segments on the left, the other half at the mirror places on the right,
  A and B interleaved. Two dummies end the row on each side. B's chains run the other way round, so that each
  comparator's outputs lie on its own side.

Latches
  Each StrongARM core is mirror-symmetric about its own axis (x side left in A), on two rows whose axes line
  up; the latch clock's trunk lies on the axis, the trunks of x and y, p and q, xb and yb mirror each other,
  and where x and y both cross the axis the clock runs between them. The set-reset stage and done gate
  above it are mirror-symmetric too (the devices that xb drives on one side, those that yb drives on the
  other, the done inverter on the axis).

Race arbiter
  The arbiter is one group in the middle of rows 15 and 16, and its A half is the mirror image of its B
  half about the centre of the block. The two NAND gates are innermost, so that ``na`` and ``nb`` are short
  and alike, then the metastability filters, then the two NOR gates of the set-reset latch. The ``winb``
  inverter lies on the axis. In the first cut each NAND gate stood beside its own comparator's done gate,
  and the latch hung on ``na`` and ``nb`` (document Design failures, section Arbiter biased towards A on
  the drawn pair). The wider group moved the latch axes from 28.7 to 30.8 um off the centre, and
  ``done_a`` and ``done_b`` now run to the middle, which raised their wiring from 13.8 to 16.9 fF and
  slowed ``pair_decide`` by about 2 %.

A and B, inp and inn
  B is the mirror image of A about the centre of the block, devices and trunks alike. inp and inn have
  mirror-image trunks at the two sides of the input array, and take the nearer track in turn in the two rows.
  Because B mirrors A, each input's trunk lies on the side of one comparator, whose latch nets would be its
  neighbours. The guard trunks hold the coupling of every latch net to an input under 0.2 fF (A's held
  decision node ``qbn`` 0.15 fF, ``done_a`` 0.19 fF, against 0.76 and 1.25 fF without them).

Devices drawn in pieces
-----------------------

LVS merges parallel devices and series resistors, so sizes match the schematic; these are drawn so:

============================== ==================================================================
Devices                        Drawn as
============================== ==================================================================
preamp XM1, XM2 (W 50 nf 5)    4 units of 2 fingers of 6.25 um, L 0.5 (see above)
preamp XM5, XM6, XM7           1, 4 and 12 fingers of 4 um, L 1
preamp XM9, latch XM1          2 units of 4 um and 2 units of 2 um
latch XM2, XM3                 3 units of 2 um each
latch XM26, XM27, XM36, XM37   2 units of 1.68 um each
trim DAC units (m = 8, 4, 2)   one device per unit
resistors                      2 segments (87, 58 and 65 um) or 4 segments (176 um)
============================== ==================================================================

Each extra segment adds the model's head resistance once, about 1 % of the 87 um load.

Ports
-----

All ports are labelled on metal3 in the top cell, at the end of their trunk (x in um from the centre of the
block; the block spans y = -1 to 283.3 um).

======================================================== ====== ====================================
Port                                                     Edge   x (um)
======================================================== ====== ====================================
inp, inn                                                 top    -16.1, 16.1
latch_a, latch_b                                         top    on the latch axes, -30.8, 30.8
mod_a, ln_a, mod_b, ln_b                                 bottom mirror pairs about x = 0
shift_a, shift_b                                         bottom
half_a, half_b                                           bottom
code_a4 ... code_a0, code_b4 ... code_b0                 bottom
ibias_a, ibias_b, iref_a, iref_b                         bottom
da, db, winb, done_a, done_b                             top
VDD, VSS                                                 both   trunks at both sides (labels left)
======================================================== ====== ====================================

The exact places are in ``build/layout/cmp_pair.gds``; they follow from the trunk allocation and move with
the floorplan.

Extracted nets
--------------

The extracted netlist is flat: an inner net ``x1/n`` of the schematic is ``x1_n``. Benches probe the pair
instance ``xp`` as ``v(xp.xa_xlatch_x)``.

========================================== =========================================
Schematic net                              Extracted name
========================================== =========================================
latch x and y, comparator A / B            ``xa_xlatch_x``, ``xa_xlatch_y`` / ``xb_xlatch_x``, ``xb_xlatch_y``
latch p and q, tail                        ``xa_xlatch_p``, ``xa_xlatch_q``, ``xa_xlatch_tail``
latch x/y inverter outputs, done gate      ``xa_xlatch_xb``, ``xa_xlatch_yb``, ``xa_xlatch_doneb``
preamplifier outputs (comparator pp, pn)   ``xa_pp``, ``xa_pn``, ``xb_pp``, ``xb_pn``
preamplifier tail                          ``xa_xpre_tail``
latch second outputs                       ``da_n``, ``db_n``
race arbiter                               ``xrace_na``, ``xrace_nb``, ``xrace_ga``, ``xrace_gb``,
                                           ``xrace_q``, ``xrace_qb``
done_a, done_b, da, db, winb               ports of ``cmp_pair``
========================================== =========================================

Sign-off figures
----------------

From ``signoff run -j 2 signoff/cmp_pair.toml`` on the tree of commit b81d743, with the revised race
arbiter (SIGNOFF PASS: DRC, LVS, extraction, the ``pair_decide`` row at four corners and the planted
fault). The clean-clone run of ``.ci/run`` on commit dd3f9e0, with the first cut of the arbiter, gave
1.103, 2.246, 1.685 and 0.801 ns.

============================== ========= ========= ========= =========
Figure                         tt        ss_cold   ss_hot    ff_hot
============================== ========= ========= ========= =========
t_mod_ns (limit 2.5)           1.125     2.285     1.716     0.818
threshold of A, mV             -1.19     -0.88     -0.91     -1.46
bench CPU, s                   105       117       100       107
============================== ========= ========= ========= =========

``cmp_pair.area_um2`` = 66677, ``cmp_pair.wiring_fF`` = 3622 (capacitance only: the configuration keeps
parasitics = "c"). On the schematic, cmp_decide gave a moderate decision of 0.579 ns at tt and 1.161 ns at
ss_cold in the clean-clone run of the first cut.

``pair_decide`` (``benches/pair_decide.py``) searches comparator A's threshold by bisection (as
``benches/cmp_decide.py`` does), then measures from ``latch_a`` to ``done_a`` 25 uV above and below it and
prints the slower. The pair sits in the comparator benches' fixture (document Comparator chain, section Bench
fixture) behind a floating 1 kOhm source, and the bias currents come from the bias cell's schematic.

Wiring on the nets that set the decision time (comparator A, fF, coupling included), summed from the
extraction of commit b81d743 (``signoff extract signoff/cmp_pair.toml cmp_pair``):

======================================== =========
Net                                      Wiring
======================================== =========
x, y                                     11.3, 11.3
xb, yb                                   11.0, 11.3
p, q                                     7.9, 8.1
done gate output (doneb), done_a         7.4, 16.9
pp, pn                                   39.3, 40.2
race arbiter na, nb                      14.9, 14.7
======================================== =========

Known limits
------------

* The decision time is about twice the schematic's, with the wiring of the table above on every latch
  node. The margin at ss_cold is 0.21 ns, the smallest.
* A's threshold at the untrimmed code is -0.9 to -1.5 mV on the drawing. The trim DAC covers it, but it
  adds to the offset that calibration removes.
* pp and pn carry 39 to 40 fF of wiring (the schematic's estimate was 10 fF): they reach the input array,
  the resistor row, the latch and the trim DAC's output switches.
* Wire resistance is not extracted; antenna and density rules are not run.

Planted fault
-------------

``tests/faults/layout_via2_skips_channel0.patch`` starts the via2 loop one channel too late, which leaves
the gates of the lowest row of trim units open. ``signoff run signoff/cmp_pair.toml --only faults`` rebuilds
the layout with it (``make layout``) and LVS fails, as the configuration's ``[[fault]]`` expects.
