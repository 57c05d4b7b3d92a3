Spacing between the calibrated comparators
==========================================

The specification holds the deliberate offset between the calibrated comparators to 14 to 23 mV at every
corner and seed.

Attempt 1
---------

The two moderate states are calibrated against array positions 8 LSB apart (R = 508 for A, R = 516 for
B), with the fixed ±4 LSB branches carrying most of the shift and the trim DAC nulling the rest.

In the clean-clone run of ``.ci/run`` in this session (schematic, six seeds a corner) the spacing was
14.95 to 15.93 mV at tt, 15.36 to 16.91 mV at ss_cold, 15.93 to 16.90 mV at ss_hot and 13.89 to
15.89 mV at ff_hot. Two ff_hot seeds (2 and 5) fell under 14 mV. The worst residual offset of those seeds
was 0.72 and 0.57 mV. Whether the drop comes from the residuals adding or from the attenuation of the top
plates at the low capacitor corner has not been measured yet.
