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
