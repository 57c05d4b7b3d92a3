sustrim_sar_adc datasheet
=========================

sustrim_sar_adc is a 10-bit, 2 MS/s fully differential successive-approximation ADC for the SKY130 PDK,
made for on-die telemetry of droop and thermal-diode voltages. It samples on the bottom plates of a split,
integer-weighted MIM capacitor DAC and resolves each sample in 11 comparisons. Two comparators race during
the first five comparisons with thresholds 8 LSB apart, and the first to decide steers the DAC. From
comparison 6 comparator A decides alone in low-noise mode. A calibration after reset nulls the offset of
each of the three comparator states with a 5-bit current trim DAC. The IP is the analog core
(``spice/adc_core.spice``) and its controller (``rtl/sar_ctrl.sv``), which share one supply.

::

 AINP ──[input TGs]──┐                       ┌─[preamp A]─[trim A]─[StrongARM A + SR]─┐
                     ├─ bottom │ cdac P │ top ┼                          [race]        ├─► sar_ctrl ─► DOUT[9:0]
 VREF ─[ref switches]┘  plates │ cdac N │ top ┼─[preamp B]─[trim B]─[StrongARM B + SR]─┘      │
 AINN ──[input TGs]──┘                  │     └── top-plate TGs to VCM                       │
          bias: constant-gm tails, VREF/R trim reference, VCM = 0.75·VREF ◄── modes, trims, latch clocks, DAC word

Every figure in this document comes from |run| unless it says otherwise. The run simulates the
comparator pair from its extracted layout (capacitance only) and the bias, switch, sampling-driver and
array cells from their schematics with estimated wire loads. The curves of the model are computed by
``scripts/datasheet.py`` with the model's parameters from |model_source|. No silicon has been measured.

Ports
-----

The core's supply, reference and analog ports are upper case in ``spice/adc_core.spice``. The logic ports
are those of ``sar_ctrl`` and are lower case in the RTL and the gate netlist (``clk``, ``rst_n``,
``cal_en``, ``test[2:0]``, ``dout[9:0]``, ``dvalid``, ``caldone``). Every other port of the two blocks
connects the core to the controller and is internal to the IP.

============= ====== ================================================================================
Port          Dir    Function
============= ====== ================================================================================
VDD           supply analog and logic supply, 1.62 to 1.98 V
VSS           supply ground, also the low side of the reference
VREF          in     reference, 1.2 V, sets full scale and the trim step
AINP, AINN    in     differential input, AINP − AINN from −VREF to +VREF
CLK           in     28 MHz clock, 14 clocks a conversion
RST_N         in     asynchronous reset, active low
CAL_EN        in     1: calibrate after reset. 0: skip calibration and use mid-range trim codes
TEST[2:0]     in     0 in normal use. 1 to 6 hold one comparator state for characterisation
DOUT[9:0]     out    result, floor(512 + (AINP − AINN) / LSB) held to 0 to 1023
DVALID        out    high for one clock when DOUT takes a new result
CALDONE       out    high once calibration has finished or been skipped
============= ====== ================================================================================

Timing
~~~~~~

A conversion takes 14 clocks. Edges are counted within the conversion, r for rising and f for falling.
The input switches close at f10 and the top-plate switches open at r13, which is the sampling instant, so
the input is tracked for 2.5 clocks (|track|). Comparisons 1 to 11 follow on r0 to r10 of the next
conversion, and the result appears at its f10.

==================================== ===================== ==================================================
Quantity                             Value at 28 MHz       Notes
==================================== ===================== ==================================================
conversion period                    14 clocks, 500 ns     one result per period, 2 MS/s
tracking                             2.5 clocks, |track|   f10 to r13
sampling instant                     r13                   top-plate switches open
latency                              11.5 clocks, 411 ns   sampling instant to the f10 that updates DOUT
DOUT update                          f10                   held for the 14 clocks that follow
DVALID                               f10 to f11            one clock high; DOUT is stable at r11
==================================== ===================== ==================================================

DOUT and DVALID change on falling edges of CLK, so a receiver clocked on the rising edge takes DOUT at r11,
half a clock after DVALID rises. DVALID pulses after every conversion, whether or not the code changed.

Reset and calibration
~~~~~~~~~~~~~~~~~~~~~

RST_N is synchronised inside the controller, which leaves reset on the second falling edge of CLK after
RST_N rises. With CAL_EN high the controller then waits 18 clocks for the bias, which settles within 0.6 µs
of the supply reaching its level, and calibrates the three comparator states in turn.

========================= ============================ ============= ======================
State                     Used in                      Trim code     Calibrated threshold
========================= ============================ ============= ======================
A moderate, shift on      comparisons 1 to 5           TA_MOD        +4 LSB
B moderate, shift on      comparisons 1 to 5           TB_MOD        −4 LSB
A low-noise, shift off    comparisons 6 to 11          TA_LN         0
========================= ============================ ============= ======================

For each state the comparator inputs are shorted internally by sampling the mid-scale word with the input
switches open, and the trim code is found by a successive search, with a majority of three on the last two
bits of a moderate state and closing trials around the kept code. The input switches stay open throughout,
so AINP and AINN are not sampled during calibration. Counted in falling edges after reset release, CALDONE
rises at edge 62, within the 64 clocks allowed, together with the start of the first tracking phase, and the
first DVALID follows 14 clocks later at edge 76. Calibration runs again only after the next reset.

With CAL_EN low the trim codes stay at mid range (16) and conversions start at falling edge 3, with CALDONE
high from there. The converter then carries the untrimmed offset of A's low-noise state, a few LSB, and the
race runs on untrimmed thresholds, which the redundancy of comparisons 1 to 5 covers. The first conversion
starts before the bias has settled, so only results from the second DVALID on are specified. This mode is
meant for test and was used for the power figures below. The test states and the calibration schedule are
described in the document Controller, sections Calibration and Test states.

Operating conditions
--------------------

==================================== ============================================ ==================================
Quantity                             Range                                        Benches
==================================== ============================================ ==================================
VDD                                  1.62 to 1.98 V                               1.62, 1.8 and 1.98 V through 0.5 Ω
                                                                                  with 1 nF
temperature                          −20 to 110 °C                                −20, 27 and 110 °C
VREF                                 1.2 V                                        through 1 Ω with 2 nF at the pin
input common mode                    VREF/2 = 0.6 V                               0.6 V
input range                          each input 0 to VREF, differential ±VREF
                                     (±1.2 V), LSB 2.344 mV
CLK                                  28 MHz, 50 % duty cycle                      100 ps edges through 200 Ω
==================================== ============================================ ==================================

The top plates of the array are held at VCM = 0.75·VREF (0.9 V) from the bias cell while tracking, and VCM
is not a port. Inputs beyond full scale give codes 0 or 1023 and do not wrap. The input common mode was not
varied in any run.

The corners of every run are tt (1.8 V, 27 °C), ss_cold (1.62 V, −20 °C), ss_hot (1.62 V, 110 °C) and
ff_hot (1.98 V, 110 °C), with resistors and capacitors high at ss and low at ff. The other crossings of the
supply and temperature ranges were run once for the short block benches, outside CI (document Crossings).

Analog input
------------

The converter benches drive each input through 50 Ω. The sampler bench drives a whole side (the 22
bottom-plate switches on one array) through 11 Ω, which gives the side the same time constants as 50 Ω
gave the largest net alone, and measures the tracking time constant from 0 to 1.2 V and the input
capacitance with every switch open. The sampled capacitance is the sum of the 22 net capacitances of the
larger side in the model's parameters at each corner, which the model bench reads from the array netlist.
Here they come from |model_source|.

============================================= ============== ============== ============== ==============
Per input, at each corner                     tt             ss_cold        ss_hot         ff_hot
============================================= ============== ============== ============== ==============
input capacitance, switches open (pF)         |cin_tt|       |cin_ss_cold|  |cin_ss_hot|   |cin_ff_hot|
sampled capacitance while tracking (pF)       |cs_tt|        |cs_ss_cold|   |cs_ss_hot|    |cs_ff_hot|
tracking time constant, worst level (ns)      |tau_tt|       |tau_ss_cold|  |tau_ss_hot|   |tau_ff_hot|
top-plate switch, worst (kΩ)                  |rtop_tt|      |rtop_ss_cold| |rtop_ss_hot|  |rtop_ff_hot|
top-plate switch on the sampled array (ns)    |ttop_tt|      |ttop_ss_cold| |ttop_ss_hot|  |ttop_ff_hot|
largest source resistance, computed (kΩ)      |rmax_tt|      |rmax_ss_cold| |rmax_ss_hot|  |rmax_ff_hot|
============================================= ============== ============== ============== ==============

The sampler bench holds the top plates with 2.2 Ω, so its time constant is that of the bottom-plate
switches. In the converter each side's top-plate switch to VCM carries the current of the whole sampled
array, which adds its resistance (row ``top_switch_r``, the worst over its sweep) times the sampled
capacitance. That term does not vary with the input level, so it delays the sample without distorting it,
but a step must settle through it.

The largest source resistance is computed, not simulated. A full-scale differential step settles to half
an LSB in 11·ln 2 time constants, so the time constant must stay below |tau_allowed| within the |track| of
tracking. The time constant is the sampler bench's plus the top-plate switch's, and a source R in place of
the bench's |bench_source| adds (R − |bench_source|) times the input's load, taken as the sampled
capacitance plus the open-switch capacitance. The least of the four corners is
|rmax| (|rmax_corner|), per input. A source near that limit has not been simulated with the converter,
and its settling error, its noise and any kickback from the input switches are not covered by the figures
in this document.

Power
-----

``adc_power`` runs the core at tt and 2 MS/s with an input at the centre of code 700, with calibration
skipped, and the controller's RTL through co-simulation. It then runs the controller's gate netlist on the
kit's cell transistor netlists alone, which carry no junction areas or cell wiring, so the controller's
share and the total leave that capacitance out. The gate netlist replays the core's decisions. Each
power is the mean over one conversion of 14 clocks.

=============================================== ====================== =====================================
Part                                            Power at tt, 2 MS/s    Notes
=============================================== ====================== =====================================
analog supply (preamplifiers, trim DACs,        |power_analog|         mean VDD current |vdd_current|
latches, bias, switch drivers)
reference charge                                |power_reference|      mean VREF current |vref_current|
controller, gate netlist on transistors         |power_controller|     kit cell netlists, without junction
                                                                       areas, cell wiring or routed wiring
decision drive                                  |power_drive|          the core's decision buffers into the
                                                                                       controller's inputs
total                                           |power_total|          against 0.6 mW
=============================================== ====================== =====================================

Figure of merit
~~~~~~~~~~~~~~~

The Walden figure of merit P / (2^ENOB · fs) is |fom|. It takes the total power above at tt and the SNDR
that the model bench printed at its worst corner, |sndr_worst| at |worst_corner| for a −0.5 dBFS input at
990.7 kHz (from |model_source|). That is ENOB = (SNDR − 1.76) / 6.02 = |enob_worst|, with fs = |rate|.
The power comes from transistors at the typical corner and the SNDR from the model at the worst one, so
the figure combines two runs and is not a single measurement.

Results
-------

The table below is written by ``scripts/datasheet.py`` from the run's own records (``values.csv`` and
``table.md`` of the run folder) and the configuration ``signoff/sar_adc.toml``. Each corner column holds
the worst value at that corner over the mismatch seeds or swept settings of the row: the greatest against an
upper limit or none, the least against a lower limit, and the span against a range. An empty cell is a
corner at which the specification holds the row at the typical corner alone. Status is the verdict that
signoff printed for the row.

The Netlist column says what each figure was simulated on. "schematic, extracted cmp_pair" means that the
comparator pair ran from its extracted layout and every other cell from its schematic. signoff labels such a
row "on the schematic", because it calls a run schematic while any of its cells is one. "model" rows come
from the Python model with its parameters from block runs at the same corner. The controller rows come from
the RTL in Icarus and from the routed gates in the stock OpenROAD flow.

.. include:: datasheet_results.rst

The noise row is an estimate from the preamplifier's .noise analysis plus a latch estimate, because
ngspice has no periodic noise analysis and its devices are silent in transient. Conversion on transistors is
checked on five levels at every corner and on 16 conversions of a near-Nyquist sine at tt. The full
linearity and the spectrum are records too long for transistor runs and come from the model alone. To tie
the two, ``adc_levels`` also converts its own five held inputs with the model, at the run's trim codes and
with the netlist's array, and the row ``model_agree`` holds the largest difference between the model's code
and the transistor code (document Behavioural model, section Agreement with the transistor codes).

Curves
------

The spectrum, SNDR and linearity curves are computed by ``scripts/datasheet.py`` with the model
(``sustrim/model.py``, document Behavioural model) at |worst_corner|, the corner of the lowest SNDR that the
model bench printed, with generator seed |seed|. They come from the model, with parameters from
|model_source|.

.. figure:: img/spectrum.png
   :width: 100%

   Output spectrum of 4096 conversions of a −0.5 dBFS tone at 2029/4096 of the sample rate, model at
   |worst_corner|: SNDR |sndr_plot|, SFDR |sfdr_plot|.

.. figure:: img/sndr_amplitude.png
   :width: 100%

   SNDR against input amplitude at 990.7 kHz, model at |worst_corner|, one record of 4096 conversions at
   each amplitude.

.. figure:: img/sndr_frequency.png
   :width: 100%

   SNDR against input frequency up to Nyquist at −0.5 dBFS, model at |worst_corner|.

.. figure:: img/linearity.png
   :width: 100%

   DNL and INL from the code density of a slow ramp of |ramp_points| conversions over 1.01 times full scale,
   model at |worst_corner|. The largest magnitudes are |dnl_max| (DNL) and |inl_max| (INL).

.. figure:: img/offsets.png
   :width: 100%

   Comparator offset of the worst state of each mismatch seed before trim and after the start-up
   calibration, from ``cmp_cal`` at every corner (rows offset_before and cal_offset of |run|), schematic
   with the extracted comparator pair.

.. figure:: img/decision_time.png
   :width: 100%

   Decision time against overdrive at the comparator input for each comparator state at each corner, from
   the model bench's characterisation of the extracted comparator pair. Parameters from |model_source|.

.. figure:: img/cmp_pair.png
   :width: 100%

   The drawn comparator pair (comparators A and B, their trim DACs and the race arbiter), DRC-clean and
   LVS-matched, described in the document Comparator pair layout.

Not yet done
------------

The rows and parts below stand in ``signoff/pending`` and are not met or not built. While any of them
stands, signoff ends with ``SIGNOFF OPEN`` and no release is made.

.. include:: datasheet_pending.rst

Only the comparator pair is drawn. The capacitor array, the switches, the sampling drivers, the bias cell
and the core's wiring are schematics with estimated wire loads, and the controller's power leaves out its
cells' junction areas and wiring and its routed wiring.

Remaking this document
----------------------

After a whole ``signoff run`` of both configurations, ``make datasheet RUN=build/signoff/sar_adc`` remakes
every picture in ``doc/img`` except the pair's and both included tables, and names the run's commit in
them. ``COMMIT=`` names the commit when the run folder is in no git checkout. From each corner's folder of
the model bench (``spec/model/CORNER``) the script reads ``parameters.json``, the model's ``Parameters``
record with its arrays and tuples written as lists, and ``figures.json``, the figures that the bench
printed, of which it needs ``sndr_db``. Either file may carry a ``note``, which is shown wherever its
numbers are used. The script stops without writing anything when a file, a row, a corner or a seed is
missing or a line cannot be read.
