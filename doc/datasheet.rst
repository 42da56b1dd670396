Pumrix datasheet
================

Pumrix is a three-range floating-point front end for one 50 pF photodiode, on SKY130 at 1.8 V. A charge of up to 4 pC is shaped into a pulse by two poles near 40 ns, amplified in parallel by gains of 9, 3 and 1, and sampled at 40 MS/s. At every sample the highest gain that is still in range is selected, and its held sample is delivered to the 2 pF input of a 12-bit ADC together with a 2-bit range code. The three gain stages close their loops at the same 15 MHz and drive identical RC filters, so the ranges share one pulse shape and one delay across corners. A slow servo supplies the detector leakage at the input, so the baseline does not move with it.

::

   IN ─┬─ preamp ─PRE─┬─ gain 9 ─A9─ RC ─OUT9─┐
       │              ├─ gain 3 ─A3─ RC ─OUT3─┼─ track_hold ─ out_buffer ─ OUT (2 pF ADC)
       └── servo ◄────┘└ gain 1 ─A1─ RC ─OUT1─┘
                          A9 ─ comparator ─┐
                          A3 ─ comparator ─┴─ range_select ─ RANGE[1:0]
   CLK ─ clock_gen ─ phases of track_hold, comparators, range_select      RST_N, FORCE, FORCE_RANGE[1:0]
   bias ─ bias currents, ladder taps V_BL V_X9 V_X3 V_X1 V_TH, VREF

The blocks, internal levels and internal timing are described in the Pumrix architecture.

Ports
-----

Logic levels are CMOS levels of VDD. The testbenches drive every input through a source resistance with 100 ps edges (CLK through 50 ohm, the static inputs through 1 kohm) and load each RANGE bit with 20 fF.

.. list-table::
   :header-rows: 1

   * - Port
     - Type
     - Level
     - Function
   * - VDD
     - supply
     - 1.71 to 1.89 V
     - supply of every block
   * - VSS
     - ground
     - 0 V
     -
   * - IN
     - analog input
     - 0.55 to 0.8 V (V_GS of the input device), virtual ground
     - photodiode cathode, with the anode on the negative detector bias (-2 V in the testbenches), so photocurrent and leakage flow out of IN
   * - OUT
     - analog output
     - 0.35 to 1.25 V, pedestal near 1.17 V, falls with charge
     - held sample of the selected range, for a 2 pF ADC input
   * - RANGE[1:0]
     - logic output
     - CMOS
     - range of the sample on OUT: 0 for gain 9, 1 for gain 3, 2 for gain 1
   * - CLK
     - logic input
     - CMOS, 40 MHz, 50% duty cycle
     - the rising edge is the sampling edge
   * - RST_N
     - logic input
     - CMOS, active low, asynchronous
     - after its release, ranges 9 and 3 count as exceeded for three decisions, so the first samples come in gain 1
   * - FORCE
     - logic input
     - CMOS, static, asynchronous
     - forces RANGE to FORCE_RANGE through a two-stage synchroniser on the decision clock
   * - FORCE_RANGE[1:0]
     - logic input
     - CMOS, static
     - forced code, taken while FORCE is low and held while it is high, with code 3 selecting gain 1

Timing
------

Times are after the rising CLK edge that samples a charge, where CLK crosses half of VDD at the pin. They were taken on the back end alone on the schematic, with CLK through 50 ohm and 0.1 ns edges and 50 fF on each RANGE bit, in copies of the settle testbench that write the phases with a 10 ps step (tt and ff_cold, Pumrix architecture, Timing). The whole channel was not timed. The latency is one clock period. The sample taken at edge n is on OUT and RANGE when the ADC takes them at edge n + 1.

.. list-table::
   :header-rows: 1

   * - Event
     - tt
     - ff_cold
   * - the comparators decide on A9 and A3
     - 0.23 ns
     - 0.19 ns
   * - sampling instant of the filter outputs
     - 0.48 ns
     - 0.39 ns
   * - the ADC takes OUT and RANGE of the previous sample (testbench instant)
     - 0.5 ns
     - 0.5 ns
   * - OUT leaves the previous sample by more than 0.1% of the range full scale, apart from the kick of the testbench's own ADC switch (edges 2 and 3)
     - 1.41 ns
     - 1.05 ns
   * - RANGE changes to the code of this sample
     - 2.65 to 2.71 ns
     - 2.00 to 2.08 ns
   * - the held sample of the selected range is flipped onto the output buffer
     - 3.87 to 3.90 ns
     - 2.91 to 2.93 ns
   * - OUT within 0.1% of the range full scale
     - 19 ns
     - 18 ns

The settle testbench of the sign-off run, with its 0.1 ns step, puts the flip at 3.95 ns at tt, 3.71 ns at ss_hot, 3.44 ns at ss_cold and 2.99 ns at ff_cold, and its settling row holds OUT within 0.1% from 15 ns after the flip at each of them. tt is therefore the latest of the four corners and ff_cold the earliest. The ADC can take OUT and RANGE from 19 ns after edge n to 1.0 ns after edge n + 1. Every testbench takes them 0.5 ns after edge n + 1, and no other ADC instant was run.

After an exceeded decision, range_select keeps that range deselected for three more decisions, because the filter output of a stage that has just left its clamp still carries the clamped history. FORCE_RANGE must be set before FORCE is asserted. The forced code reaches RANGE at the third decision after FORCE rises.

Conversion
----------

The charge of a sample is

   charge = (pedestal(RANGE) - OUT) x 3^RANGE / (9 x 0.18 V/pC)

where pedestal(RANGE) is OUT of that RANGE code with no charge. The nominal gain at OUT is 1.62, 0.54 and 0.18 V/pC for RANGE 0, 1 and 2, and the full scales are 4/9, 4/3 and 4 pC, which each give 0.72 V below the pedestal.

Each RANGE code has its own pedestal, because the baselines of the three stages are untrimmed and carry different offsets. A pedestal is measured as follows:

1. Set FORCE_RANGE to the code while FORCE is low.
2. Assert FORCE, with no charge at IN.
3. Discard the first four words after FORCE is asserted, and every word whose RANGE is not the code.
4. Take the median of OUT over the following words.

The channel testbench does this for the three codes in windows of about 150 ns, then releases FORCE and converts every automatic sample with the pedestal of its own code. A single pedestal taken from the sample before a pulse would always be a range-9 sample, whose baseline carries about 9 times the servo offset and 10 times the stage offset, and applied to a range-1 peak it puts a 3-sigma error of 30% on a 1.5 pC charge. The pedestals move with process, supply and temperature (table below), so they must be measured at the operating conditions.

The conversion gain is not trimmed. It rests on res_high_po and MIM values, which the process corners move, so the specification judges the charge against the formula at tt alone (channel_charge, at most 5%). The table below gives the pedestals, the range-1 gain and the charge error at every corner.

.. include:: conversion.rst

The peak is taken as the largest of the samples after a charge, so the sampling phase of the charge enters the figure. The inl testbench runs one phase, and five phases of the charge at tt give a range-1 INL of 0.118 to 0.687% (review_inl_phases under Known limits).

.. image:: range1_transfer.png

Range 1 forced, inl testbench at every sign-off corner (extracted gain core). On the left is the peak below the pedestal against the charge, and on the right each point's distance from the fitted line in % of full scale, as the inl row measures it.

.. image:: channel.png

The whole channel at tt (channel testbench, extracted gain core), showing the ADC samples of OUT and RANGE for the forced pedestals and then for five charges from 0.15 to 3 pC in automatic ranging. The grey trace is the unclamped range-1 filter output.

.. image:: pulse_shapes.png

The three filter outputs for 0.3 pC at tt (pkratio testbench, first of its five charges, extracted gain core), each divided by its own peak. The lower panel shows the difference of ranges 3 and 1 from range 9 in % of the peak.

Pulse tail
----------

The pulse decays with Rf Cf of the preamp, which is made of untrimmed res_high_po and MIM and runs from 64 ns at ff_cold to 106 ns at ss_hot. 390 ns after 0.3 pC the range-9 output is still 0.31% of its peak at tt, 2.63% at ss_hot, 2.02% at ss_cold and -0.13% at ff_cold, where two ideal 40 ns poles leave 0.2% (preamp_lin testbench of the CI sign-off run, extracted gain core). A charge that arrives on the tail of an earlier one reads that residue as part of its own peak unless the pedestal is taken from the sample just before it. Every testbench spaces its charges by at least 400 ns.

.. image:: pulse_tail.png

The range-9 tails after 0.3 pC at the four sign-off corners against two equal 40 ns poles (preamp_lin runs, drawn by tools/tail_plot.py).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - supply
     - 1.71 to 1.89 V
   * - temperature
     - 0 to 85 C
   * - detector capacitance
     - 50 pF
   * - detector leakage
     - 10 nA to 10 uA
   * - highest mean photocurrent
     - about 26 nA for the mean baseline shift (estimate, see below)
   * - charge
     - up to 4 pC (full scale of range 1)
   * - clock
     - 40 MHz
   * - ADC input
     - 2 pF
   * - spacing of charges
     - at least 400 ns in every testbench

The servo holds the mean of PRE, pulses included, at V_BL, so a sustained pulse train lowers the baseline between pulses by its mean photocurrent times Rf, which the range-9 stage multiplies. At 4 pC every 4 us (1 uA) the range-9 baseline moves by about 190 mV, so the highest mean photocurrent at which it stays within the 5 mV that the specification allows over the leakage range is about 26 nA. This is an estimate from Rf and the range-9 gain (design review case S3), not a run, and it covers only the mean shift of a sustained train. The servo also integrates every single pulse, so one charge moves the range-9 baseline for microseconds after it. At tt one 1 pC charge lifts OUT9 by up to 10.9 mV about 6 us later and keeps it more than 5 mV off from 1.5 to 18 us after the charge, and one 4 pC charge lifts it by up to 43.8 mV and keeps it more than 5 mV off until 32.6 us (transient of a copy of the preamp_lin testbench with one charge, bias, front end and extracted gain core, 50 pF, 1 uA). A charge that follows within that time reads the offset with its own peak. A slew-limited servo input that held 4 pC every 4 us within 0.73 mV was built and run, but it is not in the design (servo_pulse_rate under Known limits).

Beyond full scale
-----------------

Charges above 4 pC were not run. The largest charge of any testbench is 4 pC, with range 1 forced (inl testbench), and in automatic ranging it is 3 pC (channel testbench). Charges beyond the full scale of gain 9 (0.8 pC) and of gains 9 and 3 (2 and 3 pC) were run in automatic ranging in the channel testbench. There the comparators see the clamped amplifiers, and at the four sign-off corners every sample carried the right code and a value within 3% of its range full scale (channel_ranges, 0 errors). The gain-1 stage has no clamp, and how it and the output recover from a charge above 4 pC is not known.

Results
-------

Every figure below comes from one run of `signoff run signoff/pumrix.toml` by the CI script on a clean clone, at tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C), ss_cold (1.71 V, 0 C) and ff_cold (1.89 V, 0 C). The Netlist column says what the row simulated. "extracted gain core" is the gain core as drawn and extracted by Magic with every other block from its schematic, "schematic" is schematics alone, and "no analog netlist" is the logic. No figure in this table comes from the model, except that model_agreement compares the model with the transistors. ENC is an estimate from .noise. A row with mismatch shows the worst of its 10 fixed-seed samples, and "(missed)" marks a figure outside its limit.

.. include:: results.rst

The drawn gain core alone is checked by `signoff run signoff/gain_core.toml` in the same CI run, with DRC, LVS against its schematic, extraction and one row of its own. Its layout is described in the Gain core layout document.

.. include:: core_results.rst

Noise
-----

ngspice has no periodic noise analysis and its devices are silent in transient, so the noise of the clocked circuit is an estimate from .noise. The enc testbench integrates the output noise density at OUT9 from 1 kHz to 10 GHz with the front end, the gain core, the bias, the 50 pF detector and 1 uA of leakage. ngspice current sources are silent, so the shot noise of the leakage (2 q I at IN) is taken to OUT9 through the transfer from the charge input, which the ratio of the output and input-referred noise spectra gives. It adds in quadrature that shot noise, the noise of the output buffer holding a flipped 0.5 pF capacitor into the 2 pF ADC load, from a second .noise run with its reset held off, and the sampled kT/C of the hold capacitor, and divides by the OUT9 peak gain of a transient with 0.1 pC. The servo loop is the only high-pass, so its noise below its crossover counts in full. The comparators, the clock and the range logic are not in the estimate.

The model bench gives the same budget as four terms, fitted from block runs at each corner. The series term is the white voltage noise at IN on the 50 pF detector, the parallel term the white current noise at IN with the shot noise of the 1 uA leakage, the stage term the range-9 stage referred to PRE, and the back-end term the sampled kT/C of the hold capacitor. The model bench sets the buffer noise to zero, so its back-end term leaves out the output buffer, which the enc testbench does hold.

.. include:: enc_budget.rst

.. image:: enc_corners.png

ENC at range 9 by corner, from the enc testbench (extracted gain core) and from the model, with the terms of the model on the right.

The shares of each block within the front end and gain core come from the enc_split testbench on the schematic and are listed in the ENC at range 9 document.

Power
-----

The supply power of the channel is judged as one figure, the power row of the channel testbench, in an idle window of three periods with the clock running and no charge. The power_split testbench splits that figure by block. It instantiates the channel's blocks as the pumrix subcircuit does, with the same wire estimates and the same supply, clock, detector and ADC load as the channel testbench, but feeds the VDD pin of each block through a 1 mohm shunt of its own and reads the block's current from the drop across it. The drop is about 10 uV. The testbench runs the clock in automatic ranging with no charge, which is the state of the channel's idle window, and averages over four periods from 112.5 ns.

The bias row contains the reference currents that the bias cell sources into the other blocks, because they are drawn from its own VDD pin. The track-and-hold draws almost nothing from its VDD pin, because its switches are driven by the clock generator and its wells sit on a filtered node. The block currents in the Pumrix architecture are design budgets, and this table holds the simulated figures.

.. include:: power_budget.rst

The sum of the blocks equals the testbench's own supply power, and both are compared in the table with the power row of the channel testbench, which comes from a different run of the same circuit.

Supply rejection
----------------

The specification judges supply rejection with a 20 mV square at 37 MHz on VDD, with 1 ns edges, asynchronous to the clock. The aggressor testbench runs two copies of the channel forced to range 9, one on the aggressed supply and one on a steady supply, with the same clock, controls, detector and ADC, and the aggressor row is the largest difference between their words after the square starts. The paths and the cuts that are in the design are described in the Supply rejection document.

.. image:: aggressor_error.png

The word of the channel on the aggressed supply less that of its twin, in electrons at range 9, at every sign-off corner (aggressor testbench, extracted gain core).

Known limits
------------

Each row stands under its key in signoff/pending, and the figures are those of the CI sign-off run unless the row names another run. The crossing corners are ff_hot_low (ff, 1.71 V, 85 C, resistors and capacitors low), ss_hot_rc_low (ss, 1.71 V, 85 C, resistors and capacitors low) and ff_cold_rc_high (ff, 1.89 V, 0 C, resistors and capacitors high), which lie inside the specification's ranges but outside the sign-off corners.

.. list-table::
   :header-rows: 1

   * - Key
     - Limit
     - Best figure
   * - pumrix:spec:enc
     - ENC misses the specification's 4000 e at ss_hot, where the shot noise of the 1 uA leakage adds 789 e in quadrature. With fast transistors at 85 C it fails at both supplies, with typical and with high resistors and capacitors. Six attempts are recorded.
     - 4070 e at ss_hot, 3409 to 3625 e at tt, ss_cold and ff_cold; 4030 to 4192 e with fast transistors at 85 C (tools/crossings.toml); extracted gain core
   * - pumrix:spec:inl
     - Range-1 INL misses the specification's 0.3%. The 4 pC peak of PRE comes 1.8 to 3.8 ns later than the 1 pC peak over the corners, while its height stays within 0.4% of proportional, so a fixed sampling phase reads the large charges on a different part of the pulse, and the figure depends on the phase of the charge against the clock. A higher overdrive of the input device removes the shift but takes ENC or preamp_linearity past its limit. Seven attempts are recorded.
     - 0.682% at tt and 0.338% at ss_hot at the sign-off phase, 0.170 to 0.252% at ss_cold and ff_cold (extracted gain core); 0.663 to 0.827% at the worst of five phases on the gain core before its last change
   * - pumrix:spec:aggressor
     - The 37 MHz supply square misses the specification's 3000 e at every corner. The output buffer's supply cancellation and the filtered rail of the top, flip and reset drivers took about 1 mV off at tt, and the filtered wells of the gain-stage pairs 182 to 395 e more. The switch wells and the rest of the buffer remain, moving the bottom-plate drivers onto the rail would cost hold gain, and a bias amplifier with more headroom raised it. Seven attempts are recorded.
     - 3470 e at ss_cold to 3759 e at ss_hot (extracted gain core)
   * - preamp_class_ab
     - Design review case L2. The preamp output is class A (a 0.8 mA PMOS source on a gate filtered to VDD), not the source-coupled class-AB output that the specification names. Floating-pair class-AB outputs either coupled the supply into PRE or missed preamp_linearity at two crossing corners, and raised the worst-phase INL. Three attempts are recorded.
     - class AB: -1.43% at ff_hot_low and -1.77% at ss_hot_rc_low against +-0.9%, worst-phase INL at tt 0.795% against 0.687% with class A
   * - review_preamp_loop
     - Design review case N1. With two equal closed-loop poles the preamp's loop gain at 1/tau is about 2, so the input device's gm, which falls during a 4 pC rise, reaches the pulse shape and delays the peak. A fast loop with the second pole outside it needs Rf Cf of about 41.5 ns, and halving Cf or Rf breaks the PRE swing or the ENC. It is not built.
     - peak delayed by 2.7 ns at tt for 4 pC against 1 pC
   * - review_inl_phases
     - Design review case N2. The inl row runs one phase of the charge, because five phases at four corners would take about 200 CPU minutes in CI. make inl-phases runs five. At tt phase 0 is the worst, at the other corners it is not, so the row understates the INL there.
     - worst of five phases 0.669% (ss_hot), 0.827% (ss_cold), 0.663% (ff_cold), and 0.687% at tt before the driver rail and the buffer cascode (signoff sim of the inl bench with --at phase, extracted gain core before its last change)
   * - review_reset_order
     - Design review cases N4, B1 and B2. RESET is asserted at 1.54 ns at tt while bank Y leaves the buffer at 1.69 to 1.93 ns, so the selected capacitor is rewritten towards the park level. The timing that removes the overlap held hold_gain but took channel_charge past 5% at tt with the earlier preamp gain and gain core (4.81% now without it).
     - channel_charge 5.09% at tt with the overlap removed
   * - bench_cpu
     - The channel, inl and aggressor testbenches exceed the plan's CPU cap of 6 minutes per run and bank its cap of 2 minutes. On a more loaded machine the pkratio samples and preamp_lin exceed their caps of 1 and 2 minutes too. Every time-out is at least three times the loaded time.
     - channel 427 to 511 s, inl 439 to 548 s, aggressor 509 to 611 s, bank 120 to 148 s; pkratio samples up to 65 s and preamp_lin up to 141 s in the CI run before
   * - gain_tail_crossing
     - At ss_hot_rc_low the gain-3 and gain-1 tails sit below the 0.1 V headroom rule; pk_spread still holds there.
     - 0.054 V above V_DSAT (operating point, schematic); pkratio 0.89%, and 1.77% worst of 10 mismatch samples (extracted gain core)
   * - servo_hot_crossing
     - At ff_hot_low the servo integrator's mirror cascodes MQA and MQB sit below the 0.1 V headroom rule.
     - 0.03 and 0.06 V above V_DSAT, baseline 0.62 mV there
   * - bias_amplifier_headroom
     - At ss_cold the bandgap amplifier's tail and pair and the VREF amplifier's tail sit below the 0.1 V headroom rule, and both tails are in triode at the two hot crossings, where V_X1 still holds. A two-stage amplifier on a PMOS pair gave every device its margin but raised the aggressor error. Three attempts are recorded.
     - 0.055 V (tail), 0.041 V (pair) and 0.005 V (VREF tail) at ss_cold; with the two-stage amplifier 0.108 V or more, but aggressor 4187 e at tt against 3911 e
   * - hold_gain_hot_crossing
     - At ff_hot_low the buffer cascode MC2 is in triode, so hold_gain leaves its -0.2 to 0.2% band there. ss_hot_rc_low and ff_cold_rc_high meet it.
     - -0.394% at ff_hot_low (settle through the crossing configuration, schematic)
   * - preamp_lin_crossings
     - At two crossing corners the 4 pC PRE peak leaves the +-0.9% band around four times the 1 pC peak. The four sign-off corners meet it.
     - -1.22% at ss_hot_rc_low and +1.37% at ff_cold_rc_high (preamp_lin, extracted gain core)
   * - buffer_cascode_crossing
     - At the crossing corners the output buffer's cascode MC2 and its input M2 sit below the 0.1 V headroom rule.
     - MC2 -0.091, 0.065 and 0.048 V at ff_hot_low, ss_hot_rc_low and ff_cold_rc_high, M2 0.038 and 0.077 V at the first two (operating point, schematic)
   * - channel_crossings
     - At ff_hot_low the channel gives range errors: on the tails of the 0.15 and 0.35 pC charges three range-9 words read 8.4 to 12.9% of the range-9 full scale below the unclamped range-1 reference, one range-9 word reads 8.6% high on a rise, one range-3 word reads 4.9% low on the tail of the 0.8 pC charge, and one word carries RANGE = 3, from a flip-flop that raced through at a falling clock edge that ngspice crossed in one 0.27 ns step. The conversion gain there is 9.1 to 15.6% off the formula and the supply power reaches 33.5 mW at ss_hot_rc_low, because the bias currents follow the low resistors. The specification judges gain and power at tt.
     - channel_ranges 6, 0 and 0 at ff_hot_low, ss_hot_rc_low and ff_cold_rc_high (tools/crossings.toml, extracted gain core)
   * - servo_pulse_rate
     - Design review case S3. The servo holds the mean of PRE, pulses included, so a sustained pulse train moves the range-9 baseline, and a single charge of 1 pC or more moves it beyond 5 mV for microseconds (seen failing at tt). A slew-limited follower ahead of the integrator held the baseline under a train of 4 pC every 4 us within 0.73 mV at every corner, but with it the pk_spread row with mismatch failed at ff_cold, so it is not in the design. Its review cases S4 to S6 (integrator wind-up on a leakage drop, the rate dependence for small charges, start-up of some hundreds of microseconds) are open for its next version.
     - about 190 mV at OUT9 for 4 pC every 4 us (estimate), 10.9 mV after one 1 pC charge at tt, 0.001 to 0.73 mV with the follower, whose run gave pk_spread_mismatch 2.39% at ff_cold

Generated files
---------------

The plots and tables of this datasheet are written from the folders of a sign-off run, so a later run replaces them all:

.. list-table::
   :header-rows: 1

   * - Files
     - Command
   * - channel.png, pulse_shapes.png, range1_transfer.png, enc_corners.png, aggressor_error.png
     - `make plots RUN=build/signoff/pumrix/spec` (tools/plots.py)
   * - results.rst, core_results.rst, conversion.rst, enc_budget.rst
     - `make tables RUN=build/signoff/pumrix/spec CORE_RUN=build/signoff/gain_core/spec` (tools/results_table.py and tools/datasheet_tables.py)
   * - power_budget.rst
     - `make power-split` (`signoff sim signoff/pumrix.toml power_split --corner tt`), then `make power-table RUN=build/signoff/pumrix/spec` (tools/datasheet_tables.py)
