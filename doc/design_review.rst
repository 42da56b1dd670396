Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan, and who worked concrete cases through it without simulating the circuit. Later changes to the architecture were reviewed the same way. Each finding below names the bench or test that shows it does not happen in this design, with the figure of that run. Figures are from the schematic.

Findings on the first plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Source-follower class-AB output cannot sink 80 uA at PRE = 0.40 V, nor reach 1.20 V, at 1.71 V.
     - high
     - both output devices are common-source, a 0.8 mA PMOS source on a gate filtered to VDD and an NMOS pull-down that carries the Miller capacitors, so no source follower sits in the output (class A, see L2)
     - preamp_lin, PRE reaches 1.07 V at ss_hot and ss_cold for 4 pC (extracted gain core), preamp_loop 69.4 to 72.6 deg (CI sign-off run, extracted gain core) and MNO 0.21 V above V_DSAT at the baseline at ss_cold (Headroom at ss_cold)
   * - R2
     - The ADC sampled OUT on the edge that reset the buffer, so OUT had no hold time.
     - high
     - bank Y stays on the buffer until 1.0 ns, benches sample OUT 0.5 ns after the edge through a clocked 2 pF switch
     - channel range_errors 0 at every corner; settle 0.012 to 0.082%
   * - R3
     - Selects become valid 2.2 to 2.5 ns after the edge at slow corners, after a flip at 2.0 ns.
     - high
     - flip at 3.0 ns and only on a valid select
     - settle 0.075% at ss_hot; channel range_errors 0; flow setup slack 0.002 ns
   * - R4
     - The charge formula had the wrong sign and the PRE gain, so the charge read 6 to 10% off.
     - medium
     - charge = (pedestal - OUT) x 3^RANGE / (9 x 0.18 V/pC) at the sampled peak of OUT
     - channel charge_error_pct 4.38% at tt
   * - R5
     - Standard-threshold devices do not fit at 1.71 V and 0 C (switch dead band, input pairs, servo gate).
     - medium
     - low-threshold devices for switches, input pairs and the servo source
     - the headroom runs at ss_cold (Headroom at ss_cold)
   * - R6
     - Equal crossover equalises delay but not shape, giving 1 to 3.9% Pk-1/Pk spread, and a fixed phase lands on the peak-index flip.
     - high
     - nulling resistors, summing nodes padded 5 : 2 : 1, spread over five sampling phases with Pk from range 9
     - pk_spread and pk_spread_mismatch (README, Results)
   * - R7
     - Reset to 0.6 V made a 0.68 V step that a 60 deg buffer settles in 17.4 ns.
     - high
     - VREF at mid-swing (0.75 V), step at most 0.48 V, buffer phase margin 70 deg as a target
     - settle 0.082% at worst; buffer_loop 63.5 to 69.9 deg
   * - R8
     - Aggressor and ENC budgets used the PRE gain, and a servo source referred to ground injects supply noise.
     - medium
     - budgets at OUT9, servo gate bypassed to VDD, aggressor centred on the operating VDD
     - aggressor 6864 to 8542 e and enc 4517 e at ss_hot, both not met and listed
   * - R9
     - 4 pC at ff_cold reaches the clamp knee and compresses range 1 and the top range-9 samples.
     - high
     - 0.18 V/pC nominal, range 1 unclamped, clamps 0.17 V past the threshold
     - gain_loop 72.4 to 73.5 deg with the clamps; inl not met and listed
   * - R10
     - A 68 mV step at IN compresses the input device's gm at I_D/gm = 80 mV.
     - high
     - input device at I_D/gm of at least 0.15 V
     - inl with 1 ns charges up to 4 pC, not met and listed
   * - R11
     - The servo must source up to 30 uA, and a standard PMOS with 25 kohm degeneration cannot.
     - medium
     - low-threshold PMOS, at most 0.45 V across the degeneration
     - baseline 0.14 to 0.17 mV
   * - R12
     - The CPU allowances summed to 45 minutes of CI, and 300 ns pulse spacing left a 1.1% tail.
     - medium
     - 6, 1 and 2 minute caps, pulses at least 400 ns apart
     - bench run times in the README; channel and inl exceed their caps, listed

Cases from a second review of the plan
--------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - With the comparators after the filters, a 4 pC pulse clamps A9 at 7 ns while OUT9 at 18 ns is only 0.62 V down, so a sample reading 60% low passes as range 0.
     - high
     - comparators sense A9 and A3 ahead of the filters, and an exceeded range stays deselected for one more decision
     - channel range_errors, which checks every automatic sample against the unclamped range-1 filter output: 0 at every corner
   * - S2
     - In automatic mode the pedestal is always a range-9 sample, whose untrimmed baseline differs from the range-1 baseline, so a 1.5 pC charge reads 30% high.
     - medium
     - one pedestal for each RANGE code, measured with FORCE and no charge, in the formula, the model and the channel bench
     - channel charge_error_pct 4.38% at tt
   * - S3
     - The servo holds the mean of PRE, so a sustained pulse train moves the range-9 baseline up by 189 mV at 1 uA of mean photocurrent.
     - medium
     - a slew-limited follower ahead of the integrator was built; it is not in the design, because with it pk_spread_mismatch read 2.39% at ff_cold (Servo follower and the mismatch run)
     - baseline_train 0.57, 0.73, 0.64 and 0.001 mV at four corners with the follower (CI sign-off run of that design); listed in signoff/pending

Review of the comparator sensing, range hold and pedestals
----------------------------------------------------------

Moving the comparators ahead of the filters, holding an exceeded range off and measuring one pedestal for each RANGE code were reviewed by a reviewer who had only the specification and the changed plan, with a numerical model of two 40 ns preamp poles, a 15 MHz stage, the 9.45 ns filter and an ideal clamp. No circuit was simulated for the review.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A hold-off of one decision is too short. At 4 pC, A9 leaves its clamp 186 ns after the charge while OUT9 is still 446 mV short of its unclamped value, and the first range-9 sample after the hold-off reads 13.4 mV low (1.9% of range full scale). Both the stage pole and the filter must forget the clamp.
     - high
     - an exceeded range stays deselected for three decisions, which leaves 0.16 mV, and the history runs on in FORCE mode
     - logic bench hold-off sequence (0 failures; the planted one-decision hold-off gives 328), channel range_errors 0
   * - D2
     - The sampled peak falls 0 to 3.9% below the true peak across the sampling phase, the fixed 0.18 V/pC carries the untrimmed process spread, and finite loop gain moves the range-9 to range-1 ratio (0.8% at 60 dB).
     - medium
     - none in this design: the specification defines the gain at the sampled peak and leaves the baseline and gain untrimmed, so the channel row is judged at typical and the phase error is part of its 5% bar
     - channel charge_error_pct over five phases, model gain_error_pct
   * - D3
     - The ladder taps are ratios of VDD, so every pedestal moves 0.64 mV for each mV of supply, and a pedestal taken at 1.80 V is 57.5 mV off at 1.71 V.
     - high
     - not fixed yet: the taps need a reference that does not follow VDD, or the ADC reference must share the ratio
     - listed in signoff/pending
   * - D4
     - Each RANGE code has two hold capacitors, one in each bank, and the ADC gets no bank bit, so a bank-to-bank offset of 0.5 mV alternates by 960 e at range 9.
     - medium
     - not fixed yet: the bank offset must stay under 0.26 mV, or the bank must be exported
     - listed in signoff/pending
   * - D5
     - FORCE and the two FORCE_RANGE bits pass separate synchronisers, so a change from 01 to 10 can resolve as 00 or 11 for one decision.
     - low
     - FORCE_RANGE is taken only while FORCE is low and held while it is high, so a change under FORCE never reaches the range; a forced 3 selects gain 1, and RANGE is read from the select registers
     - logic bench case of a code changed under FORCE (0 failures)

Cases from the review of the first channel
------------------------------------------

The first channel was read as netlists and waveforms after it landed, and the front end and gain core were run alone with 1 ns charges. Figures in the last column are from the schematic unless they name the extracted core.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At 4 pC IN falls 73 mV, a quarter of the input device's overdrive, and PRE's peak is 6.3% (tt) to 9.5% (ss_hot) below proportional and 15 ns late. Range-1 INL is 2.6 to 18.5%.
     - high
     - the preamp's fold cascode and mirror were widened so that they stay saturated over the 4 pC current swing, and the closed-loop poles were made equal (Preamplifier linearity)
     - preamp_linearity row, -0.10 to +0.42% over the four corners; inl 0.45 to 0.92%, not met and listed (CI sign-off run, extracted gain core)
   * - L2
     - The preamp output is a class-A PMOS source with an NMOS pull-down, not the source-coupled class-AB output that the specification names.
     - medium
     - not fixed. A class-AB output with a floating pair, 2 um floating devices and a cascoded PMOS was drawn in the schematic. At the four sign-off corners it kept every met row that it was run on (preamp_linearity -0.46 to +0.24%, preamp_stability 71.3 to 73.5 deg, enc 3628 to 4324 e, extracted gain core) and took less of the supply at OUT9 (0.0131 to 0.0141 of VDD), but more at PRE (0.0026 to 0.0058). At the crossing ff_hot_low its 4 pC deviation was -1.43% against +0.42% for the class A, and its later peak raised the worst-phase range-1 INL at tt from 0.687 to 0.795% (make inl-phases, extracted gain core), so it was taken back (Preamp class-AB output and the supply, Preamp class-AB output with a floating pair, Preamp class-AB output at the crossing corners)
     - preamp_supply 0.0020 to 0.0047 of VDD at PRE and 0.0076 to 0.0121 at OUT9 over the four corners (extracted gain core), listed as pending
   * - L3
     - The pulse tail decays with 70 to 85 ns, so 390 ns after 0.3 pC the range-9 sample is 1.5% (tt) and 4.8% (ss_hot) of its peak below the baseline.
     - medium
     - the slow part was a split pair of closed-loop poles in the preamp; they are now equal at Rf Cf / 2, and the tail follows Rf Cf, which is untrimmed
     - preamp_lin tail 0.30% (tt), 2.58% (ss_hot), 1.97% (ss_cold), -0.13% (ff_cold) against 0.2% for two 40 ns poles, shown in the pulse-tail plot; the spread with the passives is stated in the datasheet
   * - L4
     - The aggressor error is a 3 MHz beat of about 2.2 mV at OUT against 0.78 mV, and the ladder taps and VREF follow VDD.
     - high
     - shares measured one block at a time (output buffer 1.32 mV, bias 0.99 mV, switch drivers 0.94 mV, gain core 0.75 mV, front end 0.74 mV, switch wells 0.63 mV at tt); the ladder is fed from a bandgap, the switch wells are filtered and the buffer tail was widened (Supply aggressor)
     - aggressor 7340 to 7813 e (CI sign-off run, extracted gain core), not met and listed; pedestals move -0.04 mV per mV of supply (was +0.64)
   * - L5
     - The settle bench ran past its 2-minute time-out on a loaded machine, and the run failed.
     - medium
     - every bench's time-out is at least three times its measured time, and the channel-level benches use KLU with a 2 ns maximum step
     - bench run times in the README
   * - L6
     - pkratio lacked top-level loads; with them ff_cold mismatch reached 2.22%, ff 85 C 1.89 V 2.47%.
     - high
     - loaded bench; limit replica doubled; pair wells on filtered VDD; 1 um tails
     - pkratio 0.14 to 0.49%; worst of 40 samples 1.06%
   * - L7
     - The enc bench's leakage was a silent ngspice source, so ENC lacked its shot noise (ss_hot 3993 e).
     - high
     - shot noise added from the bench's transfer, also in the model
     - enc 4070 e at ss_hot on the extracted core, pending

Review of the new preamplifier, references, timing and drawn gain core
----------------------------------------------------------------------

The new preamplifier, the bandgap-fed ladder, the track-and-hold wells and timing, the drawn gain core with its bridge capacitor and the two-channel aggressor bench were reviewed against the specification and the changed plan alone. The cases were worked with small numerical models, and no circuit was simulated for the review.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - N1
     - Two equal closed-loop poles at Rf Cf / 2 leave a loop gain of about 2 at 1/tau, so the input device's own curve reaches PRE. At 4 pC its current falls from 3.3 to 1.25 mA and range-1 INL is 0.32% at the peak phase and 0.77% 12.5 ns before it (model at gm/I_D of 12).
     - high
     - not made: the fast loop needs Rf Cf of 41.5 ns, and half Cf or half Rf breaks the PRE swing or ENC; a narrower input device at the same current removed the peak-time shift but raised ENC at tt to 4443 e (Range-1 INL, attempt 7; Preamplifier linearity and pulse shape, Peak time and sampling phase)
     - inl, not met and listed; scratch inl runs at five phases and enc runs at tt
   * - N2
     - The inl bench samples at one phase, and the error moves from 0.02 to 0.77% across the period, so one phase can pass a failing design.
     - medium
     - the inl bench takes the phase of its charges as a parameter, and make inl-phases runs five phases 5 ns apart and reports the worst; the sign-off row runs phase 0, the worst of the five at tt
     - make inl-phases at tt on the extracted gain core: 0.687, 0.141, 0.118, 0.197 and 0.486%; other corners not run at five phases (listed in signoff/pending)
   * - N3
     - The timing table opens the top plates (0.48 ns) before the bottom plates (1.2 ns), which keeps the switches' signal-dependent charge: 1.4 to 1.9% gain error and 0.17 to 0.21% of full scale INL over the range-1 span.
     - high
     - none: the top plates are the VREF side, so opening them first is bottom-plate sampling and the top-plate charge is fixed before the bottom-plate switches open; the opposite order doubles the error
     - scratch inl runs with internal nodes at tt: range-1 INL 0.80% as built and 1.51% with the bottom plates opening first, held gain per pC 8% high (schematic gain core)
   * - N4
     - RESET is asserted at 1.6 ns while bank Y is still on the buffer until 1.7 ns, so the selected capacitor is rewritten to the park level and pulls about 39 mV from its filter when it tracks again, leaving 4 mV (2.3 to 5.9 mV with R and C low or high) at the next sample of an automatic range change.
     - medium
     - not mended: closing the flip window one delay earlier and starting RESET one delay later removes the overlap. With the first buffer it took hold_gain to -0.201% at tt, and with the cascoded buffer it holds hold_gain but takes channel_charge at tt from 4.91 to 5.09% against 5%, so the timing stays as it was (Buffer reset while bank Y is still flipped)
     - phases from a scratch copy of the settle bench, settle and buffer_loop at four corners (schematic), channel at tt (extracted gain core); listed in signoff/pending
   * - N5
     - The flip at 3.95 ns and 0.1% at 19 ns are 15.05 ns apart, and 16.5 ns from the valid selects.
     - medium
     - none: the settle bench judges OUT 15 ns after the flip, when OUT takes the new range, and the table's 19 ns is a rounded reading
     - settling 0.012 to 0.093% over the four corners (CI sign-off run)
   * - N6
     - A bandgap has a zero-current state, and the plan named a start-up for the constant-gm reference only.
     - medium
     - the bandgap has its own start-up kick on its mirror gate in the bias cell; the plan now says so
     - startup, every tap ready after both supply ramps, bias_startup 0.19 to 0.22 us (CI sign-off run)
   * - N7
     - Estimated from a unit's poly capacitance, the bridge CB_1 is 1.5 times what the gain-1 input chain needs, so range 1 would lead by 0.12 ns (0.7% of spread).
     - low
     - none: CB_1 was sized against the extracted chain, and the extracted core holds the rows
     - pk_spread and pk_spread_mismatch on the extracted core (README, Results); the crossings in Gain core layout
   * - N8
     - The sign-off corners leave out fast and hot at 1.71 V and the passives against the transistors, where N4's residue and PRE's highest swing fall.
     - medium
     - the crossing corners are in a configuration of their own, each block's shortest bench was run there (Headroom), and settle, inl and channel were run there too
     - inl 0.402, 0.171 and 0.469% and channel range_errors 6, 0 and 0 at ff_hot_low, ss_hot_rc_low and ff_cold_rc_high (tools/crossings.toml, extracted gain core); the misses are listed in signoff/pending
   * - N9
     - The aggressor's edge moves 2.03 ns against the sampling instant from one sample to the next, so the difference of two channels finds the peak error only to that step unless the run is about 135 samples long.
     - low
     - none yet: the bench runs 15 samples after the square starts, which covers every phase once in 2.03 ns steps, and the row is missed by more than a factor of 2 already
     - aggressor, listed in signoff/pending

Review of the cascoded output buffer and the driver rail
--------------------------------------------------------

The cascode on the buffer's first stage, the filtered rail of the top, flip and reset drivers and the timing with RESET before bank Y leaves the buffer were reviewed against the specification and the changed plan alone. The cases were worked by hand and with a linear model of the buffer and a two-pole settling model, and no circuit was simulated for the review. Figures in the last column come from signoff sim runs of the design as it stands.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 26 20

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - While RESET and bank Y's flip overlap, the selected capacitor is dragged toward the park level, and 1.14% of that drag reaches the next sample through the filter, so the first sample after a range change could differ from the forced pedestal by 0.9 to 4.0 mV, beyond 0.1% of full scale.
     - high
     - not mended: the timing that removes the overlap takes channel_charge past 5% at tt (Buffer reset while bank Y is still flipped, review case N4)
     - settle 0.015 to 0.083% at four corners (schematic), which judges OUT 15 ns after the flip against its late value and not against the forced pedestals, so this case's pedestal error is not measured; listed in signoff/pending
   * - B2
     - The same overlap sends up to 0.23 pC into VREF each period, which must clear in 24 ns, so VREF's output resistance must stay below about 410 ohm with 10 pF on the net.
     - medium
     - not mended, as B1
     - VREF's output impedance was not run; hold_gain -0.072 to +0.034% and bank_offset 0.016 to 0.049 mV at four corners (schematic); listed with N4
   * - B3
     - If the capacitor on the buffer's reference diode returns to VSS while that diode biases PMOS sources, a 20 mV supply edge lands on their gate-source voltage and OUT moves by up to 20 mV.
     - high if so
     - none: IB is the gate of the NMOS reference diode MB0, whose copies MB1 and MB5 feed the PMOS diodes of the tail and the output source, and those PMOS gates have their own capacitors to VDD (CPB, CG), so CIB returns to VSS with the diode's source
     - aggressor 3781 to 4031 e at four corners with the buffer as drawn (extracted gain core), against 4197 to 4473 e before the buffer change
   * - B4
     - The cascode gate at 0.77 of VREF does not follow the pair's source, so at 1.71 V the reference-side device keeps saturation only with a low-threshold cascode and suitable wells.
     - medium
     - MC2 is a low-threshold device with its body on its source; at the ff, 85 C, 1.71 V crossing it still leaves saturation
     - operating point of the buffer_loop circuit at ss_cold: MC2 0.21 V and M2 0.13 V above V_DSAT (schematic); crossings listed in signoff/pending
   * - B5
     - At a 68 MHz crossover the flip step needs about 65 degrees of phase margin to settle within 0.1% in 15 ns, and the driver rail's sag of about 86 mV raises the flip switch resistance by 20 to 30%.
     - medium
     - none: the lowest crossover (69.6 MHz at ss_hot) has 67.6 degrees, and the lowest margin, 63.5 degrees, is at ff_cold with a 100 MHz crossover (buffer_loop with its current ratio corrected, Sign of the current ratio in the buffer loop bench)
     - buffer_loop 63.5 to 69.3 degrees at four corners; settle with the driver rail 0.015 to 0.083% at four corners and 0.009 to 0.071% at the crossings (schematic)

Review of the slew-limited servo input
--------------------------------------

The servo's slew-limited follower was reviewed by a reviewer who had only the specification and the changed plan. The follower did not land (S3), so these cases stand for its next version. The reviewer worked the cases with a Python model of the servo loop (checked against a linear loop with the slew limit removed), a noise estimate from the plan's pulse shape and a follower of its own sizing in ngspice at tt. The drawn follower, the channel and the sign-off benches were not run for the review.

.. list-table::
   :header-rows: 1

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S4
     - When the leakage steps from 10 uA to 10 nA, PRE falls about 217 mV and BASE follows at once, but while the servo lifts PRE back at 12 to 22 mV/us BASE can rise only at 0.7 to 1.8 mV/us. The integrator sees BASE below V_BL for 120 to 310 us, turns the source off and winds up, and PRE overshoots by up to 450 mV. OUT9 is back within 5 mV only after 235 to 594 us, against 53 to 100 us for a linear servo; a 2 uA drop overshoots by up to 60 mV at PRE.
     - high
     - not mended: limit the integrator's input so that it never lifts PRE faster than the follower can rise, or a pull-up on BASE that acts only when PRE stays above BASE for longer than a pulse
     - the review's loop model only; no leakage-step bench exists, listed in signoff/pending
   * - S5
     - In a sustained train the baseline shift depends on the rate more than on the charge: 4.95 mV for 0.1 pC and 5.33 mV for 4 pC at a 1 us period, and 28 mV for 0.1 pC at the 400 ns spacing that the benches allow; ss_hot gives 1.9 times tt at 4 us.
     - medium
     - the datasheet states the shift against rate and charge at tt and the highest mean photocurrent; a follower that recovers in tens of nanoseconds (MNS held at a few nA during a pulse) is not built
     - baseline_train at four corners (4 pC every 4 us) and its rate runs at tt; listed in signoff/pending
   * - S6
     - At power-up BASE climbs from 0 V to V_BL in 195 to 500 us while PRE sits 0.2 to 0.67 V high, so OUT9 is within 5 mV only after 346 to 837 us, with ranges 9 and 3 clamped until then.
     - low
     - none yet: the datasheet gives the start-up of the servo as an estimate of some hundreds of microseconds
     - no servo start-up run; the startup bench covers the bias cell alone
   * - S7
     - With the follower, model_agreement read 1.62% at ff_cold against 1%.
     - high
     - with the follower the model bench also fitted four zeros over six poles, because the follower's pole made the fit of three zeros and five poles unstable at ff_cold (Model agreement with the slew follower); without the follower the bench keeps its earlier orders
     - model 0.073 to 0.154% at four corners with the follower (CI sign-off run of that design)
   * - S8
     - ENC at ss_hot is 4077 e against 4000 e, and the servo source's degeneration of at most 15 kohm adds about 1300 to 1450 e at 85 C.
     - high
     - not mended: ENC is a listed miss with six recorded attempts
     - enc at four corners, listed in signoff/pending
