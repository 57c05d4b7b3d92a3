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

Attempt 2
---------

The trace of design review case 19 found the attenuation of the top plates to be the cause: 8 LSB at the
converter input reached the comparators as 0.83 of 18.75 mV at tt, and less at ff_hot, where the MIM units
are at their low corner. The preamplifier input pairs, the largest part of the top plates' parasitic, were
halved to 50 um, and cmp_cal now runs on the converter core and prints the attenuation at every seed.

Runs of cmp_cal on the schematic pair (seeds 1 and 2) gave 16.40 and 16.50 mV at tt and 14.92 and
15.01 mV at ff_hot, with an attenuation of 0.844 to 0.846 at ff_hot. On the drawn pair, after the guard
trunks of the inputs, ``signoff sim signoff/sar_adc.toml cmp_cal --corner ff_hot --samples 6`` on commit
43df71f gave 15.19 to 16.13 mV at ff_hot, with an attenuation of 0.839 to 0.842 and a worst calibrated
offset of 0.66 mV. In the clean-clone run of ``.ci/run`` on commit e05bdd0 (extracted
pair, six seeds a corner) the spacing was 15.46 to 17.80 mV at tt, 16.14 to 18.52 mV at ss_cold, 16.24 to
17.81 mV at ss_hot and 15.19 to 16.13 mV at ff_hot, with attenuations of 0.839 to 0.895. The row is met.
