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

RESULTS_TABLE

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
