Threshold after a release at another code
=========================================

The project's row ``release_code`` holds the test of design review case 3: comparator A's threshold at
trim code 16 may differ by at most 0.1 mV between a search that releases the top plates at code 0 and one
that releases them at code 16. cmp_release runs both on the converter core without mismatch.

Attempt 1
---------

The controller applies the first trial code before the plates open and closes them again before the last
two decisions of each search, as the review's fix asks. On the schematic pair cmp_release gave 0.148 mV
at tt and 0.225 mV at ff_hot. The floating plates move by 0.148 and 0.188 mV when the code moves from 0 to
16. The trim current shifts the preamplifier drain voltages, and the likely path onto the plates is the
input devices' drain overlap capacitance, which was not measured on its own. In the controller's own search the code moves by a few steps after the
plates close again, so the error that the row bounds is larger than the one the calibration makes.

On the extracted pair, after the guard trunks of the inputs, the clean-clone run of ``.ci/run`` on
commit e05bdd0 gave 0.189 mV at tt, 0.163 mV at ss_cold,
0.003 mV at ss_hot and 0.232 mV at ff_hot. The row stays pending with 0.232 mV.

Not tried yet: neutralising the overlap capacitance with cross-coupled devices, which adds input
capacitance and so narrows the spacing, or a cascode on the input pair.

Check of the figure against the time-step control
-------------------------------------------------

This is not an attempt at a fix. It checks that the figure is not an artefact of the simulator. ngspice runs
cmp_release with its default truncation-error factor (trtol 7), because the deck has no XSPICE device. The tt
deck of the clean-clone run on commit dd3f9e0, on the extracted pair, was rerun by hand, once with trtol 1 and
once with trtol 1 and a relative tolerance of 1e-4. The row's figure, the difference of the two kept
thresholds, was 0.174, 0.208 and 0.178 mV in the three runs. The move of the floating plates when the code
went from 0 to 16 after the release was 0.1740, 0.1729 and 0.1731 mV. The kept thresholds themselves moved by
up to 0.12 mV between the runs. So the figure is the plates' move, which the simulator's settings do not
change, plus up to 0.035 mV that they do, and the row stays pending.

Attempt 2: overlap neutralised by off devices
---------------------------------------------

The plates follow the preamplifier drains through the drain-gate overlap of the input pair. Each preamplifier
got two more LVT devices, each half the width of an input device (25/0.5 um, five fingers), with the gate on
one input and source and drain both on the output that the other input's device drives. Their gate sits
about 0.5 V below source and drain, so they stay off and add only their two overlaps, which cancel the pair's
drain-gate overlap for a differential move of the drains.

A short deck of the schematic pair alone (bias cell, the pair, 5.05 pF on each plate, the plates released
through the top-plate switches, A moderate with its shift, code 0 to 16 with the latch clocks low), run by
hand with ngspice, gave a plate move of 0.169 mV without the devices and 0.0009 mV with them at tt, and 0.0007
to 0.0010 mV at ss_cold, ss_hot and ff_hot (0.171 to 0.176 mV without them).

``signoff sim signoff/sar_adc.toml cmp_release --corner CORNER --schematic`` on a scratch copy with the changed
preamplifier, with the bench then still at ngspice's default time-step control (trtol 7), gave:

============== ======= ======= ======= =======
Figure (mV)    tt      ss_cold ss_hot  ff_hot
============== ======= ======= ======= =======
code_move_zero 0.0008  0.0006  -0.0009 0.0008
release diff.  0.0051  2.7641  0.013   0.0003
============== ======= ======= ======= =======

The plates no longer moved, but at ss_cold the threshold kept after the second release was 2.76 mV from the
one kept after the first. A rerun by hand of that deck with the code held at 16 through both releases gave
the same two thresholds to four digits, so the difference did not come from the code move. The change was
set aside until the cause was known (attempt 3).

Attempt 3: overlap neutralised by MIM capacitors
------------------------------------------------

The devices of attempt 2 were replaced by two cap_mim_m3_1 of 2.3 x 2.3 um, from each input to the opposite
output, so that no junction or depletion charge is added. The hand-run deck gave a plate move of 0.006 mV at
tt, -0.035 mV at ss_cold and ss_hot and 0.041 mV at ff_hot, since the capacitors follow the capacitance corner
and the overlap follows the transistor corner. At trtol 7, cmp_release on the schematic gave 0.0071 mV at tt
and 2.226 mV at ss_cold, again with the plate move gone (-0.024 mV).

The ss_cold difference is an error of the time-step control. cmp_release has no XSPICE device, so ngspice ran
it at trtol 7 with steps of about 50 ps at each latch edge, against a regeneration time constant of about
85 ps at ss_cold. The first step after the edge seeded the latch with an imbalance of several mV, which
depended on where the time points fell on the edge and so on the release. Copies of the deck run by hand with
``.options reltol=1e-4 trtol=1``, and with trtol 7 and a breakpoint forced every 5 ps for 1.2 ns at each latch
edge, agreed within 4 uV, and the latch then turned at 0.00 to 0.04 mV of preamplifier output, as a latch
without mismatch must. At trtol 7 the kept thresholds at ss_cold had been 2.6 to 5.6 mV off, with or without
the capacitors. On the schematic with the tight options:

============================== ======= ======= ======= =======
release_difference_mv          tt      ss_cold ss_hot  ff_hot
============================== ======= ======= ======= =======
with the MIM capacitors        0.0000  0.0397  0.0290  0.0456
without them                   not run 0.1018  not run not run
============================== ======= ======= ======= =======

cmp_release now carries ``.options reltol=1e-4 trtol=1``. With the capacitors, cmp_decide, trim_step,
race_threshold and cmp_noise at tt on the schematic met their rows (moderate decision 0.581 ns, low-noise
noise 0.216 mV, trim figures unchanged).

The capacitors were drawn in the pair (two per preamplifier, in one row over the middle of the block), and
the pair kept its sign-off. On the extraction, ``signoff sim signoff/sar_adc.toml cmp_release --corner CORNER``
on the tree of commit 8674340 gave:

====================== ======= ======= ======= =======
Figure (mV)            tt      ss_cold ss_hot  ff_hot
====================== ======= ======= ======= =======
code_move_zero         0.0249  -0.0068 -0.0062 0.0684
release_difference_mv  0.0021  0.1666  0.0032  0.0784
====================== ======= ======= ======= =======

The same bench at ss_cold on the extraction without the capacitors gave 0.1633 mV, with a plate move of
0.1363 mV. The capacitors removed the plate move, but at ss_cold on the extraction the thresholds kept after
the two releases still differed by 0.17 mV with the plates not moving, with or without them. Its cause was
not found. After the arbiter change of the same session was merged, the bench gave 0.3241 mV at ss_cold and
0.0986 mV at ff_hot with the capacitors.

In the clean-clone run of ``.ci/run`` on commit dac28a4, with the capacitors and the new arbiter, the
calibrated offset missed its 1.2 mV at ss_cold seed 2 (1.565 mV, A moderate kept code 19) and ss_hot seed 4
(1.289 mV). cmp_cal on the same cells without the capacitors (commit 6e4d9ef) gave at most 1.032 mV at
ss_cold seeds 1 and 2 and 0.782 mV at ss_hot seeds 1 to 4. The capacitors were taken out again, and the
pair is drawn as before.

Status
------

Three attempts are recorded, and none is kept. The row stays pending with the figure of the unchanged
circuit in the clean-clone run. Two things are open before a neutralisation can be kept: the difference
between the first and the second release at ss_cold on the extraction, which the plates do not carry, and
why the capacitors moved the calibrated offset of two seeds by up to 0.5 mV.
