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
preamplifier gave:

============== ======= ======= ======= =======
Figure (mV)    tt      ss_cold ss_hot  ff_hot
============== ======= ======= ======= =======
code_move_zero 0.0008  0.0006  -0.0009 0.0008
release diff.  0.0051  2.7641  0.013   0.0003
============== ======= ======= ======= =======

The plates no longer move, but at ss_cold the threshold kept after the second release was 2.76 mV from the
one kept after the first. A rerun by hand of that deck with the code held at 16 through both releases gave
the same two thresholds to four digits, so the difference does not come from the code move. It comes from
the order of the releases, 0.6 us apart, and appears only with the neutralisation. On the unchanged schematic
the same bench gave 0.1695 mV at ss_cold, of which the plate move is 0.117 mV. The cause was not found, so
the change was not kept.

Attempt 3: overlap neutralised by MIM capacitors
------------------------------------------------

The devices of attempt 2 were replaced by two cap_mim_m3_1 of 2.3 x 2.3 um, from each input to the opposite
output, to rule out the off devices' junctions and depletion charge. The hand-run deck gave a plate move of
0.006 mV at tt, -0.035 mV at ss_cold and ss_hot and 0.041 mV at ff_hot, since the capacitors follow the
capacitance corner and the overlap follows the transistor corner. cmp_release on the schematic gave 0.0071 mV
at tt and 2.226 mV at ss_cold, again with the plate move gone (-0.024 mV) and the two releases 2.2 mV apart.
ss_hot and ff_hot were not run. The change was not kept.

Status
------

Three attempts are recorded. The row stays pending at its best figure, 0.232 mV at ff_hot on the extracted
pair in the clean-clone run on commit 6962d72. Both neutralisations remove the plate move that the row was
written against, so the next step is to find why the neutralised comparator's threshold depends on the order
of the releases at ss_cold before either is drawn.
