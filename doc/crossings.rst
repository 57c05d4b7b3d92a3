Crossings
=========

The sign-off corners take slow with cold and hot at the low supply and fast with hot at the high supply.
The short benches of each block are also run once, outside CI, at the crossings of the specification's
ranges that those corners leave out. The table below is written by ``make crossings``
(scripts/crossings.py) with the command below, from the schematics of the bias and switch cells and
the extraction of the drawn comparator pair. The converter's own benches (cmp_cal, adc_levels,
adc_sine, adc_power) are not run at the crossings.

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
     - 85.34
     - 82.01
     - 80.94
     - 83.27
     - 84.08
     - at least 60
     - met on the schematic
   * - bias_start
     - 0 to 0.4668
     - 0 to 0.2518
     - 0 to 0.2771
     - 0 to 0.5224
     - 0 to 0.2599
     - at most 0.6
     - met on the schematic
   * - decide_mod
     - 1.133
     - 0.7526
     - 1.076
     - 0.8003
     - 2.248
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
     - 0.9399 to 1
     - 0.9698 to 1
     - 0.9704 to 1
     - 0.9348 to 1
     - at least 0.9
     - met on the schematic
   * - ln_headroom_mv
     - 1244 to 1246
     - 1213 to 1214
     - 643 to 643.9
     - 976.7 to 977.5
     - 903.7 to 905.1
     - at least 0
     - met on the schematic
   * - noise_ln
     - 0.1538
     - 0.164
     - 0.1927
     - 0.198
     - 0.1496
     - at most 0.6
     - met on the schematic
   * - sampler_ref_tau
     - 2.218
     - 0.7781
     - 0.6953
     - 0.8777
     - 1.193
     - at most 3
     - met on the schematic
   * - sampler_spread
     - 0.1051
     - 0.0709
     - 0.1069
     - 0.0802
     - 0.1722
     - at most 0.3
     - met on the schematic
   * - sampler_tau
     - 0.2414
     - 0.1649
     - 0.2077
     - 0.2179
     - 0.2719
     - at most 3
     - met on the schematic
   * - strongarm_hold
     - 18.7
     - 18.41
     - 18.64
     - 18.43
     - 19.18
     - at least 0.3
     - met on the schematic
   * - switch_dead_time
     - 155.6
     - 103.2
     - 141.5
     - 102.2
     - 233.7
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
     - 21.38 to 22.51
     - 21.26 to 22.47
     - 21.03 to 21.29
     - 20.39 to 20.84
     - 22.33 to 23.53
     - at least 18.6
     - met on the schematic

Whole status table of the run, as signoff printed it:

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | low-noise-mode input-referred noise, preamplifier .noise plus latch estimate | at most 0.6 | 0.198 | mV | ff_passives_high | 0.1496 | 0.198 | met on the schematic |
   | moderate-mode decision time, 25 uV beyond threshold | at most 2.5 | 2.2484 | ns | ss_passives_low | 0.7526 | 2.2484 | met on the schematic |
   | bias generator start-up, supply at its level to every output within 1 % | at most 0.6 | 0.5224 | us | ff_passives_high ramp_us=0.1 | 0 | 0.5224 | met on the schematic |
   | phase margin of the trim reference loop in the bias generator | at least 60 | 80.94 | deg | ff_hot_low | 80.94 | 85.34 | met on the schematic |
   | top-plate switch resistance to VCM at 0.9 V | at most 1.5 | 0.93314 | kOhm | ss_passives_low | 0.20248 | 0.93314 | met on the schematic |
   | input tracking time constant of the largest bottom-plate net, worst over 0 to 1.2 V | at most 3 | 0.2719 | ns | ss_passives_low | 0.1649 | 0.2719 | met on the schematic |
   | variation of the input tracking time constant over 0 to 1.2 V | at most 0.3 | 0.1722 | ns | ss_passives_low | 0.0709 | 0.1722 | met on the schematic |
   | reference switch time constant of the largest net, worst of VREF and VSS | at most 3 | 2.2181 | ns | ss_cold_high | 0.6953 | 2.2181 | met on the schematic |
   | least gap between the input, VREF and VSS switches of a bottom-plate net (break-before-make) | at least 0 | 102.2 | ps | ff_passives_high | 102.2 | 233.7 | met on the schematic |
   | low-noise preamplifier input devices, V_DS - 4 U_T at trim codes 0, 15, 16 and 31 | at least 0 | 643.04 | mV | ff_hot_low | 643.04 | 1245.7 | met on the schematic |
   | low-noise preamplifier gain at trim codes 0, 15, 16 and 31 over its gain at code 16 | at least 0.9 | 0.9348 |  | ss_passives_low | 0.9348 | 1 | met on the schematic |
   | latch outputs held after the latch clock falls, the controller's input hold | at least 0.3 | 18.412 | ns | ff_cold | 18.412 | 19.185 | met on the schematic |
   | search cell over one trim code step at mid code, so the kept code is the nearest to the null | at least 0.45, at most 0.55 | 0.5028 |  | ff_hot_low | 0.5024 | 0.5028 | met on the schematic |
   | trim range either side of mid code at the comparator input, covering the random offset | at least 18.6 | 20.388 | mV | ff_passives_high | 20.388 | 23.535 | met on the schematic |
