Crossings
=========

The sign-off corners take slow with cold and hot at the low supply and fast with hot at the high supply.
The short benches of each block are also run once, outside CI, at the crossings of the specification's
ranges that those corners leave out. The table below is written by ``make crossings``
(scripts/crossings.py) with the command below, from the schematics of the bias and switch cells and
the extraction of the drawn comparator pair. The converter's own benches (cmp_cal, adc_levels,
adc_sine, adc_power) are not run at the crossings.

The run simulated the tree of commit 6e4d9ef.

::

   signoff sim signoff/extra/crossings.toml tgate_r sampler bias_start bias_loop cmp_decide cmp_noise trim_step strongarm_hold --corner ss_cold_high,ff_cold,ff_hot_low,ff_passives_high,ss_passives_low -j 5 --out build/crossings

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process, supply, temperature
   * - ss_cold_high
     - ss, 1.98 V, -20 C, passives high
   * - ff_cold
     - ff, 1.98 V, -20 C, passives low
   * - ff_hot_low
     - ff, 1.62 V, 110 C, passives low
   * - ff_passives_high
     - ff, 1.98 V, 110 C, passives high
   * - ss_passives_low
     - ss, 1.62 V, -20 C, passives low

.. list-table::
   :header-rows: 1

   * - Row
     - ss_cold_high
     - ff_cold
     - ff_hot_low
     - ff_passives_high
     - ss_passives_low
     - Limit
     - Status from signoff
   * - bias_loop
     - 85.42
     - 82.14
     - 81.09
     - 83.38
     - 84.19
     - at least 60
     - met on the schematic
   * - bias_start
     - 0 to 0.261
     - 0 to 0.1245
     - 0.1421 to 0.1589
     - 0 to 0.1579
     - 0 to 0.1605
     - at most 0.6
     - met on the schematic
   * - decide_mod
     - 1.156
     - 0.7699
     - 1.098
     - 0.818
     - 2.281
     - at most 2.5
     - met on the schematic
   * - half_step
     - 0.5025
     - 0.5024
     - 0.5027 to 0.5028
     - 0.5025
     - 0.5027
     - at least 0.45, at most 0.55
     - met on the schematic
   * - ln_gain_ratio
     - 0.9371 to 1
     - 0.9398 to 1
     - 0.9697 to 1
     - 0.9703 to 1
     - 0.9347 to 1
     - at least 0.9
     - met on the schematic
   * - ln_headroom_mv
     - 1244 to 1246
     - 1213 to 1214
     - 643 to 643.9
     - 976.7 to 977.5
     - 903.7 to 905
     - at least 0
     - met on the schematic
   * - noise_ln
     - 0.1529
     - 0.1632
     - 0.1918
     - 0.197
     - 0.1488
     - at most 0.6
     - met on the schematic
   * - sampler_ref_tau
     - 2.186
     - 0.7855
     - 0.7005
     - 0.877
     - 1.206
     - at most 3
     - met on the schematic
   * - sampler_spread
     - 0.1228
     - 0.0924
     - 0.1314
     - 0.0991
     - 0.192
     - at most 0.3
     - met on the schematic
   * - sampler_tau
     - 0.2586
     - 0.185
     - 0.2309
     - 0.2366
     - 0.29
     - at most 3
     - met on the schematic
   * - strongarm_hold
     - 18.7
     - 18.42
     - 18.64
     - 18.43
     - 19.19
     - at least 0.3
     - met on the schematic
   * - switch_dead_time
     - 47.7
     - 28.3
     - 19.8
     - 22
     - 56.4
     - at least 0
     - met on the schematic
   * - top_switch_r
     - 0.3464
     - 0.2025
     - 0.3936
     - 0.243
     - 0.9331
     - at most 1.5
     - met on the schematic
   * - trim_range
     - 21.38 to 22.52
     - 21.27 to 22.48
     - 21.04 to 21.3
     - 20.39 to 20.84
     - 22.34 to 23.54
     - at least 18.6
     - met on the schematic

Whole status table of the run, as signoff printed it:

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | low-noise-mode input-referred noise, preamplifier .noise plus latch estimate | at most 0.6 | 0.197 | mV | ff_passives_high | 0.1488 | 0.197 | met on the schematic |
   | moderate-mode decision time, 25 uV beyond threshold | at most 2.5 | 2.2815 | ns | ss_passives_low | 0.7699 | 2.2815 | met on the schematic |
   | bias generator start-up, supply at its level to every output within 1 % | at most 0.6 | 0.261 | us | ss_cold_high ramp_us=0.1 | 0 | 0.261 | met on the schematic |
   | phase margin of the trim reference loop in the bias generator | at least 60 | 81.09 | deg | ff_hot_low | 81.09 | 85.42 | met on the schematic |
   | top-plate switch resistance to VCM at 0.9 V | at most 1.5 | 0.93314 | kOhm | ss_passives_low | 0.20248 | 0.93314 | met on the schematic |
   | input tracking time constant of the largest and the smallest bottom-plate net, worst over 0 to 1.2 V | at most 3 | 0.29 | ns | ss_passives_low | 0.185 | 0.29 | met on the schematic |
   | variation of the input tracking time constant over 0 to 1.2 V | at most 0.3 | 0.192 | ns | ss_passives_low | 0.0924 | 0.192 | met on the schematic |
   | reference switch time constant of the largest and the smallest net, worst of VREF and VSS | at most 3 | 2.1863 | ns | ss_cold_high | 0.7005 | 2.1863 | met on the schematic |
   | least gap between the input, VREF and VSS switches of the largest and the smallest net, and between the input and reference switches of a side, at each switch's own threshold (break-before-make) | at least 0 | 19.8 | ps | ff_hot_low | 19.8 | 56.4 | met on the schematic |
   | low-noise preamplifier input devices, V_DS - 4 U_T at trim codes 0, 15, 16 and 31 | at least 0 | 643.02 | mV | ff_hot_low | 643.02 | 1245.7 | met on the schematic |
   | low-noise preamplifier gain at trim codes 0, 15, 16 and 31 over its gain at code 16 | at least 0.9 | 0.9347 |  | ss_passives_low | 0.9347 | 1 | met on the schematic |
   | latch outputs held after the latch clock falls, the controller's input hold | at least 0.3 | 18.416 | ns | ff_cold | 18.416 | 19.195 | met on the schematic |
   | search cell over one trim code step at mid code, so the kept code is the nearest to the null | at least 0.45, at most 0.55 | 0.5028 |  | ff_hot_low | 0.5024 | 0.5028 | met on the schematic |
   | trim range either side of mid code at the comparator input, covering the random offset | at least 18.6 | 20.393 | mV | ff_passives_high | 20.393 | 23.543 | met on the schematic |
