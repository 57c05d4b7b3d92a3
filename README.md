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

The comparator pair (both comparators, their trim DACs and the race arbiter) is drawn in Magic
by a Tcl script (described in the document Comparator pair layout), DRC-clean and LVS-matched, and every comparator
bench runs on its extracted netlist (capacitance only). The bias, switch, sampling-driver and array cells are
still simulated from their schematics. signoff labels a row "on the schematic" while any of its cells is a
schematic, so the comparator, calibration and converter rows below say so although the pair in them is extracted.

![The drawn comparator pair](doc/img/cmp_pair.png)

Every figure below comes from the clean-clone run of `.ci/run` on commit 2af6e1b, with an empty HOME and
nothing else started on the machine. That run was green after 39.4 minutes of wall time on 8 cores, with
eight sign-off runs at once, and its benches printed 264 CPU-minutes (cmp_cal 122, adc_levels 36,
race_threshold 22, adc_sine 19, cmp_release 13, adc_power 13, cmp_decide 9, race_window 9, model 7,
ctrl_flow 7). The run on commit 117446d, before three bench helpers were shared, gave the same table
in 40.5 minutes. The clean-clone run on commit bdb86d0, which changed documents only, gave the same
table on a machine of 8 cores at 2.0 GHz, where it took 115.4 minutes of wall time, over the project's
80-minute target, and its benches printed 741 CPU-minutes (cmp_cal 316, race_threshold 89, adc_levels
83, adc_sine 43, race_window 40, cmp_decide 34, cmp_release 33, adc_power 29, model 22, ctrl_flow 18).
On that machine race_window at tt printed 451 CPU s when run alone (`signoff sim`) and 616 s within
the run. Every transient deck is solved with KLU (document Design failures, section CI over its time
budget); against the clean-clone run of an earlier tree of this revision without KLU (commit 9c17d37,
which did not land), every row of the table agreed within 0.001 in its own unit
except the race window at ss_cold (2.549 ps against 2.529 ps), and the datasheet's largest DNL from the
model moved from 0.141 to 0.137 LSB. The machine's used memory peaked at 14.6 GB (`free`, sampled every
10 s beside the run); the memory of single runs was not measured in this run. The pair's sign-off gave
`SIGNOFF PASS`, and the converter's gave `SIGNOFF OPEN`: the only row that failed is the release row in
`signoff/pending`, and all four planted faults were caught. Each CI run prints its own table
(`build/signoff/sar_adc/spec/table.md`), and `signoff/pending` lists the rows and parts that are not met or
not built yet with their reasons.

| Row | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| SNDR, −0.5 dBFS at 990.7 kHz, worst of 8 DAC mismatch draws (model) | ≥ 58 dB | 60.98 | 61.03 | 61.02 | 60.82 | model |
| Model against transistor codes, five levels | ≤ 1 LSB | 0 | 0 | 0 | 0 | adc_levels |
| Conversion error, five levels | ≤ 2 LSB | 0 | 0 | 0 | 0 | adc_levels |
| Captured race winner not the first DONE (ties within 10 ps go to A) | 0 | 0 | 0 | 0 | 0 | adc_levels |
| Error against a fitted sine, 16 conversions at 7/16 of the rate, -0.5 dBFS | ≤ 2 LSB | 0.469 |  |  |  | adc_sine |
| Races won by A / by B | ≥ 1 each | 5 / 2 | 4 / 2 | 5 / 2 | 5 / 2 | adc_levels |
| Latch clock B edges after the race | 0 | 0 | 0 | 0 | 0 | adc_levels |
| VCM at every top-plate opening, from its settled level (project row) | ≤ 2 mV | 0.275 | 0.865 | 0.350 | 0.645 | adc_levels |
| Calibration length | ≤ 64 clocks | 61.7 | 61.7 | 61.7 | 61.7 | cmp_cal |
| Calibrated offset, worst state and seed | ≤ 1.2 mV | 0.629 | 1.101 | 0.782 | 0.660 | cmp_cal |
| Spacing between the comparators, worst seeds | 14 to 23 mV | 15.91 to 17.12 | 15.90 to 18.20 | 15.34 to 17.59 | 14.97 to 16.75 | cmp_cal |
| Offset before trim, worst state and seed | reported | 7.31 | 6.66 | 6.34 | 7.26 | cmp_cal |
| Threshold change in the first race, A / B | ≤ 1 LSB | 0.241 / 0.162 | 0.270 / 0.132 | 0.230 / 0.189 | 0.209 / 0.178 | race_threshold |
| Lead of B's DONE that the arbiter needs to capture B (project row) | 0 to 10 ps | 2.04 | 2.55 | 3.04 | 1.94 | race_window |
| Low-noise comparator noise (estimate) | ≤ 0.6 mV | 0.169 | 0.147 | 0.178 | 0.201 | cmp_noise |
| Moderate decision, 25 µV overdrive | ≤ 2.5 ns | 1.126 | 2.284 | 1.716 | 0.818 | cmp_decide |
| Held decision after the latch clock falls | ≥ 0.3 ns | 18.65 | 19.13 | 19.05 | 18.41 | strongarm_hold |
| Half-step ratio of the search cell | 0.45 to 0.55 | 0.502 | 0.503 | 0.503 | 0.502 | trim_step |
| Trim range either side of mid code | ≥ 18.6 mV | 21.11 | 22.13 | 20.70 | 20.74 | trim_step |
| Threshold after a release at code 0 (project row, pending) | ≤ 0.1 mV | **0.110** | **0.311** | **0.131** | **0.224** | cmp_release |
| Bias start-up, 0.1 µs ramp | ≤ 0.6 µs | 0.154 | 0.209 | 0.194 | 0.140 | bias_start |
| VREF/R loop phase margin | ≥ 60° | 83.5 | 86.0 | 84.6 | 80.4 | bias_loop |
| Sampler time constant, worst of the 228-unit and 1-unit nets / spread | ≤ 3 / ≤ 0.3 ns | 0.239 / 0.124 | 0.382 / 0.244 | 0.325 / 0.177 | 0.205 / 0.108 | sampler |
| Reference switch time constant, worst net | ≤ 3 ns | 0.949 | 1.748 | 1.278 | 0.600 | sampler |
| Least dead time between a net's switches, own thresholds and line skew | ≥ 0 ps | 35.4 | 56.3 | 48.8 | 22.1 | sampler |
| Top-plate switch at 0.9 V | ≤ 1.5 kΩ | 0.362 | 0.933 | 0.644 | 0.243 | tgate_r |
| Controller bench failures, unknown outputs | 0 | 0, 0 |  |  |  | ctrl_sim |
| Controller setup / hold slack, slow and fast, 5 % derate | ≥ 0 ns | 1.19 / 0.16 |  |  |  | ctrl_flow |
| Controller routing violations | 0 | 0 |  |  |  | ctrl_flow |
| Total power, 2 MS/s, without the controller cells' own capacitance | ≤ 0.6 mW | 0.328 |  |  |  | adc_power |

The [datasheet](doc/datasheet.rst) gives the IP's ports, timing, operating conditions and curves.

Empty cells are rows that the specification holds at the typical corner alone. Figures in bold are
missed. The pair's own sign-off (`signoff run signoff/cmp_pair.toml`) passed in the same run: DRC with no
violation, LVS, and the pair's moderate decision within its 2.5 ns at every corner. The power is
0.1883 mW from the analog supply, 0.0281 mW from the reference, 0.1107 mW for the controller's gate
netlist (kit cell netlists without junction areas or wiring) and 0.0008 mW of decision drive. The
bottom-plate switch drivers share the analog supply, and the bench does not separate them.
adc_power runs the core with the controller's RTL and then the gate netlist alone, replaying the core's
decisions (document Design failures, section Power run stopped by the memory limit). The SNDR comes from
the behavioural model, filled at each corner from the model bench's block runs (document Model bench), and
the model gave the transistor codes exactly on the five levels at every corner. The crossings of the
specification's ranges that the four corners leave out are in the document Crossings. They were rerun with `make crossings` on commit 6e4d9ef, whose cells are those of
this run, and every row was met.

## Tools

The project needs the SKY130 PDK in `$PDK_ROOT`, ngspice 45, xschem, Yosys with read_slang, Icarus
Verilog, Verilator, OpenROAD with its flow scripts in `$FLOW_HOME`, Magic and netgen for the drawn pair,
Python 3 with pytest and NumPy, KLayout's Python module in `$PYTHON_EXE` for the pair's picture, and
`signoff`, the sign-off command. `signoff run signoff/sar_adc.toml` judges every row of the specification,
and only its last line `SIGNOFF PASS` is signed off. Rows that are not met yet are listed with their reason
in `signoff/pending`, and while one is listed the verdict is `SIGNOFF OPEN`.

## Commands

Every command below installs the Python packages of `requirements.txt` on its first run. The first one
to try characterises the blocks at the typical corner and runs the behavioural model on them, which takes a
few minutes and prints the SNDR, SFDR, ENOB and word-error rate (document Model bench):

    make model

Convert five levels through the whole converter at the typical corner and print the codes, about a
quarter of an hour of ngspice:

    make levels

Draw the comparator pair and its picture:

    make layout
    make layout-png

Build everything and pass the tests (unit tests, then the whole sign-off of the pair and of the converter):

    make test

Remake the datasheet's curves and results table from a whole sign-off run:

    make datasheet RUN=build/signoff/sar_adc
