# sustrim_sar_adc

sustrim_sar_adc is a 10-bit, 2 MS/s fully differential successive-approximation ADC for the SKY130 PDK. It
is meant for on-die telemetry next to busy logic, converting droop and thermal-diode voltages. Full scale is
±1.2 V differential from a 1.2 V reference, one LSB is 2.344 mV, and a 28 MHz clock gives 14 clocks a
conversion. The supply is 1.62 to 1.98 V and the temperature range −20 to 110 °C.

Two comparators race during the first five of eleven comparisons, with thresholds 8 LSB apart, and the first
to decide steers the capacitor DAC. Integer non-binary step sizes (228, 136, 68, 34, 18, 13, 7, 4, 2, 1 LSB)
give the early comparisons the redundancy that covers the wrong guesses of the race. From comparison 6 one
comparator works alone in low-noise mode. A power-on calibration nulls the offset of each comparator state
with a 5-bit current trim DAC.

```
 AINP ──[input TGs]──┐                       ┌─[preamp A]─[trim A]─[StrongARM A + SR]─┐
                     ├─ bottom │ cdac P │ top ┼                          [race]        ├─► sar_ctrl ─► DOUT[9:0]
 VREF ─[ref switches]┘  plates │ cdac N │ top ┼─[preamp B]─[trim B]─[StrongARM B + SR]─┘      │
 AINN ──[input TGs]──┘                  │     └── top-plate TGs to VCM                       │
          bias: constant-gm tails, VREF/R trim reference, VCM = 0.75·VREF ◄── modes, trims, latch clocks, DAC word
```

## Results

Every figure below comes from the schematics, since no block is drawn yet. The block rows and the
calibration rows come from the run of `.ci/run` on a clean clone in the session that built this first
cut (six mismatch seeds a corner for the calibration). The converter rows come from the same run. Each CI run prints its own table
(`build/signoff/sar_adc/spec/table.md`), and `signoff/pending` lists every row that is not met yet with
its reason.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| Conversion error, five levels | ≤ 2 LSB | 0 | 0 | 0 | 0 | adc_levels |
| Captured race winner not the first DONE | 0 | 0 | 0 | 0 | 0 | adc_levels |
| Error against a fitted sine, 16 conversions at 7/16 of the rate, -0.5 dBFS | ≤ 2 LSB | 0.52 | | | | adc_sine |
| Races won by A / by B | ≥ 1 each | 4 / 1 | 5 / 2 | 5 / 1 | 4 / 1 | adc_levels |
| Latch clock B edges after the race | 0 | 0 | 0 | 0 | 0 | adc_levels |
| Calibration length | ≤ 64 clocks | 61.7 | 61.7 | 61.7 | 61.7 | cmp_cal |
| Calibrated offset, worst state and seed | ≤ 1.2 mV | 0.604 | 0.604 | 0.596 | 0.725 | cmp_cal |
| Spacing between the comparators, worst seed | 14 to 23 mV | 14.95 | 15.36 | 15.93 | **13.89** | cmp_cal |
| Offset before trim, worst state and seed | reported | 8.34 | 6.92 | 6.92 | 8.07 | cmp_cal |
| Low-noise comparator noise (estimate) | ≤ 0.6 mV | 0.178 | 0.154 | 0.187 | 0.215 | cmp_noise |
| Moderate decision, 25 µV overdrive | ≤ 2.5 ns | 0.579 | 1.161 | 0.872 | 0.429 | cmp_decide |
| Held decision after the latch clock falls | ≥ 0.3 ns | 18.25 | 18.44 | 18.44 | 18.14 | strongarm_hold |
| Bias start-up, 0.1 µs ramp | ≤ 0.6 µs | 0.358 | 0.494 | 0.512 | 0.271 | bias_start |
| VREF/R loop phase margin | ≥ 60° | 83.4 | 85.9 | 84.5 | 80.3 | bias_loop |
| Sampler time constant, worst / spread | ≤ 3 / ≤ 0.3 ns | 0.219 / 0.103 | 0.372 / 0.233 | 0.309 / 0.160 | 0.180 / 0.082 | sampler |
| Top-plate switch at 0.9 V | ≤ 1.5 kΩ | 0.362 | 0.933 | 0.644 | 0.243 | tgate_r |
| Controller bench failures, unknown outputs | 0 | 0, 0 | | | | ctrl_sim |
| Controller setup / hold slack, slow and fast, 5 % derate | ≥ 0 ns | 1.16 / 0.18 | | | | ctrl_flow |
| Controller routing violations | 0 | 0 | | | | ctrl_flow |

Empty cells were not run outside the sign-off run. The spacing at ff_hot misses its limit in two of six
seeds and stays open. SNDR, the model's agreement and the total power are not measured yet. The controller's gate netlist alone
draws 117 µW at tt over one conversion (two conversions simulated on transistors with 10 fF on each output,
`make ctrl-gates-run`).

## Tools

The project needs the SKY130 PDK in `$PDK_ROOT`, ngspice 45, xschem, Yosys with read_slang, Icarus
Verilog, Verilator, OpenROAD with its flow scripts in `$FLOW_HOME`, Python 3 with pytest and NumPy, and
`signoff`, the sign-off command. `signoff run signoff/sar_adc.toml` judges every row of the specification,
and only its last line `SIGNOFF PASS` is signed off. Rows that are not met yet are listed with their reason
in `signoff/pending`, and while one is listed the verdict is `SIGNOFF OPEN`.

## Commands

Convert a few levels at the typical corner and print the codes:

    make levels

Build everything and pass the tests (unit tests, then the whole sign-off):

    make test
