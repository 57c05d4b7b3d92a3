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
