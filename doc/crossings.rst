Crossings
=========

The sign-off corners take slow with cold and hot at the low supply and fast with hot at the high supply.
The short benches of each block are also run once, outside CI, at the crossings of the specification's
ranges that those corners leave out. The table below is written by ``make crossings``
(scripts/crossings.py), from schematics, with the command:

::

   signoff sim signoff/extra/crossings.toml tgate_r sampler bias_start bias_loop cmp_decide cmp_noise trim_step strongarm_hold --corner ss_cold_high,ff_cold,ff_hot_low,ff_passives_high,ss_passives_low -j 2 --out /work/main/build/crossings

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
     - 0.5929
     - 0.3995
     - 0.5713
     - 0.43
     - 1.174
     - at most 2.5
     - met on the schematic
   * - half_step
     - 0.5027
     - 0.5025 to 0.5026
     - 0.5027
     - 0.5025
     - 0.5032 to 0.5033
     - at least 0.45, at most 0.55
     - met on the schematic
   * - ln_gain_ratio
     - 0.9513 to 1
     - 0.9464 to 1
     - 0.9724 to 1
     - 0.9728 to 1
     - 0.9497 to 1
     - at least 0.9
     - met on the schematic
   * - ln_headroom_mv
     - 1218 to 1219
     - 1203 to 1204
     - 633.3 to 634.1
     - 967.4 to 968.1
     - 877.9 to 879
     - at least 0
     - met on the schematic
   * - noise_ln
     - 0.1971
     - 0.2219
     - 0.2601
     - 0.2621
     - 0.1988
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
     - 19.2 to 20.06
     - 20.21 to 21.35
     - 20.22 to 20.48
     - 19.62 to 20.07
     - 20.02 to 20.95
     - at least 18.6
     - met on the schematic

Whole status table of the run, as signoff printed it:

::

   | Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
   |---|---|---|---|---|---|---|---|
   | low-noise-mode input-referred noise, preamplifier .noise plus latch estimate | at most 0.6 | 0.2621 | mV | ff_passives_high | 0.1971 | 0.2621 | met on the schematic |
   | moderate-mode decision time, 25 uV beyond threshold | at most 2.5 | 1.1737 | ns | ss_passives_low | 0.3995 | 1.1737 | met on the schematic |
   | bias generator start-up, supply at its level to every output within 1 % | at most 0.6 | 0.5224 | us | ff_passives_high ramp_us=0.1 | 0 | 0.5224 | met on the schematic |
   | phase margin of the trim reference loop in the bias generator | at least 60 | 80.94 | deg | ff_hot_low | 80.94 | 85.34 | met on the schematic |
   | top-plate switch resistance to VCM at 0.9 V | at most 1.5 | 0.93314 | kOhm | ss_passives_low | 0.20248 | 0.93314 | met on the schematic |
   | input tracking time constant of the largest bottom-plate net, worst over 0 to 1.2 V | at most 3 | 0.2719 | ns | ss_passives_low | 0.1649 | 0.2719 | met on the schematic |
   | variation of the input tracking time constant over 0 to 1.2 V | at most 0.3 | 0.1722 | ns | ss_passives_low | 0.0709 | 0.1722 | met on the schematic |
   | reference switch time constant of the largest net, worst of VREF and VSS | at most 3 | 2.2181 | ns | ss_cold_high | 0.6953 | 2.2181 | met on the schematic |
   | least gap between the input, VREF and VSS switches of a bottom-plate net (break-before-make) | at least 0 | 102.2 | ps | ff_passives_high | 102.2 | 233.7 | met on the schematic |
   | low-noise preamplifier input devices, V_DS - 4 U_T at trim codes 0, 15, 16 and 31 | at least 0 | 633.34 | mV | ff_hot_low | 633.34 | 1219.3 | met on the schematic |
   | low-noise preamplifier gain at trim codes 0, 15, 16 and 31 over its gain at code 16 | at least 0.9 | 0.9464 |  | ff_cold | 0.9464 | 1 | met on the schematic |
   | latch outputs held after the latch clock falls, the controller's input hold | at least 0.3 |  | ns |  |  |  | not measured |
   | search cell over one trim code step at mid code, so the kept code is the nearest to the null | at least 0.45, at most 0.55 | 0.5033 |  | ss_passives_low | 0.5025 | 0.5033 | met on the schematic |
   | trim range either side of mid code at the comparator input, covering the random offset | at least 18.6 | 19.2 | mV | ss_cold_high | 19.2 | 21.346 | met on the schematic |

The run ended with exit code 1; its last lines:

::

   trim_step ss_cold_high: step_mod_mv=1.2389, step_mid_mod_mv=1.2061, range_mv=19.2..20.062, half_step_ratio=0.5027, gain_mod=4.0024, step_ln_mv=1.2946, step_mid_ln_mv=1.266, gain_ln=6.68, shift_mv=8.0737..8.0883, cpu_s=25.9
   trim_step ff_cold: step_mod_mv=1.3041, step_mid_mod_mv=1.2679, range_mv=20.211..21.346, half_step_ratio=0.5025..0.5026, gain_mod=3.7205, step_ln_mv=1.3774, step_mid_ln_mv=1.345, gain_ln=6.1798, shift_mv=8.4243..8.4404, cpu_s=19.4
   trim_step ff_hot_low: step_mod_mv=1.3216, step_mid_mod_mv=1.279, range_mv=20.218..20.482, half_step_ratio=0.5027, gain_mod=3.6532, step_ln_mv=1.3046, step_mid_ln_mv=1.2857, gain_ln=6.3454, shift_mv=9.2286..9.2325, cpu_s=25.2
   trim_step ff_passives_high: step_mod_mv=1.2953, step_mid_mod_mv=1.2502, range_mv=19.62..20.073, half_step_ratio=0.5025, gain_mod=3.8596, step_ln_mv=1.266, step_mid_ln_mv=1.2484, gain_ln=6.653, shift_mv=8.8335..8.835, cpu_s=21.1
   trim_step ss_passives_low: step_mod_mv=1.2921, step_mid_mod_mv=1.2561, range_mv=20.024..20.95, half_step_ratio=0.5032..0.5033, gain_mod=3.7218, step_ln_mv=1.3519, step_mid_ln_mv=1.3199, gain_ln=6.3323, shift_mv=8.7156..8.7321, cpu_s=13.5
   row noise_ln, met on the schematic: 0.2621 mV (at most 0.6) at ff_passives_high; 5 values from 0.1971 to 0.2621
   row decide_mod, met on the schematic: 1.1737 ns (at most 2.5) at ss_passives_low; 5 values from 0.3995 to 1.1737
   row bias_start, met on the schematic: 0.5224 us (at most 0.6) at ff_passives_high ramp_us=0.1; 10 values from 0 to 0.5224
   row bias_loop, met on the schematic: 80.94 deg (at least 60) at ff_hot_low; 5 values from 80.94 to 85.34
   row top_switch_r, met on the schematic: 0.9331408 kOhm (at most 1.5) at ss_passives_low; 5 values from 0.20248 to 0.93314
   row sampler_tau, met on the schematic: 0.2719 ns (at most 3) at ss_passives_low; 5 values from 0.1649 to 0.2719
   row sampler_spread, met on the schematic: 0.1722 ns (at most 0.3) at ss_passives_low; 5 values from 0.0709 to 0.1722
   row sampler_ref_tau, met on the schematic: 2.2181 ns (at most 3) at ss_cold_high; 5 values from 0.6953 to 2.2181
   row switch_dead_time, met on the schematic: 102.2 ps (at least 0) at ff_passives_high; 5 values from 102.2 to 233.7
   row ln_headroom_mv, met on the schematic: 633.34 mV (at least 0) at ff_hot_low; 10 values from 633.34 to 1219.3
   row ln_gain_ratio, met on the schematic: 0.9464 (at least 0.9) at ff_cold; 10 values from 0.9464 to 1
   row strongarm_hold, not measured: 2 of 5 runs gave no value: at ss_cold_high, the command of bench strongarm_hold exited with 1: ngspice failed, see strongarm_hold.log; see build/crossings/spec/strongarm_hold/ss_cold_high/command.log
   row half_step, met on the schematic: 0.5033 (at least 0.45, at most 0.55) at ss_passives_low; 7 values from 0.5025 to 0.5033
   row trim_range, met on the schematic: 19.1998 mV (at least 18.6) at ss_cold_high; 10 values from 19.2 to 21.346
   Not a sign-off. Schematic of tgate, dac_switch, bias, cmp_pair; runs in build/crossings/spec
