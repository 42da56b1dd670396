Pumrix architecture
===================

Pumrix reads one 50 pF photodiode on SKY130 at 1.8 V. A transimpedance preamplifier turns the detector charge into a pulse with two poles near 40 ns. Three inverting gain stages (9, 3 and 1) take that pulse in parallel. Each is a two-stage Miller amplifier whose loop crosses over at 15 MHz and drives an RC filter that is the same in all three ranges, so the ranges share one delay and one pulse shape. A ping-pong track-and-hold samples all three filter outputs at 40 MS/s. Two comparators decide on the sampling edge whether the gain-9 and gain-3 amplifiers are still in range, the range logic picks the highest gain that is, and the held sample of that range is flipped onto the output buffer, which drives the 2 pF input of a 12-bit ADC together with a 2-bit range code. A slow servo supplies the detector leakage (10 nA to 10 uA) at the input, so the baseline does not move.

::

   IN ─┬─ preamp ─PRE─┬─ gain 9 ─A9─ RC ─OUT9─┐
       │              ├─ gain 3 ─A3─ RC ─OUT3─┼─ track/hold ─ buffer ─ OUT (2 pF ADC)
       └── servo ◄────┘└ gain 1 ─A1─ RC ─OUT1─┘
                          A9 ─ comparator 9 ─┐
                          A3 ─ comparator 3 ─┴─ range_select ─ RANGE[1:0]
   CLK ─ clock_gen ─ phases of track/hold, comparators, range_select       FORCE, FORCE_RANGE[1:0]

Conversion
----------

The conversion gain is 0.18 V/pC at the sampled peak of OUT in range 1 at the typical corner, so 4 pC gives 0.72 V. It is untrimmed and moves by about 11% with res_high_po and MIM, which still fits the 0.8 V swing at the fast corner. Range full scales are 4, 4/3 and 4/9 pC. RANGE is 0 for gain 9, 1 for gain 3 and 2 for gain 1, and code 3 is reserved.

The baseline of each range is untrimmed, so each RANGE code has its own pedestal. A pedestal is measured with FORCE set to that code and no charge, and the charge is

   charge = (pedestal(RANGE) - OUT) x 3^RANGE / (9 x 0.18 V/pC)

A single pedestal taken from the sample before a pulse would always be a range-9 sample in automatic mode. The range-9 baseline carries about 9 times the servo offset and 10 times the stage offset, so applying it to a range-1 peak puts a 3-sigma error of 30% on a 1.5 pC charge.

Blocks
------

Leaf cells are xschem schematics. The front end, back end and channel are SPICE subcircuits above them.

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - Ports
     - Current
   * - bias
     - constant-gm reference with start-up, PMOS mirror outputs of 10 uA, current-mode bandgap (pnp 1 : 8) with its own start-up kick on the mirror gate, whose current feeds a ladder of the same resistor units, an RC of at least 10 us on every tap, VREF buffer from a filtered ratiometric divider
     - VDD VSS IB_PRE IB_SRV IB_G9 IB_G3 IB_G1 IB_BUF IB_CMP9 IB_CMP3 V_BL V_X9 V_X3 V_X1 V_TH VREF
     - 1.5 mA
   * - preamp
     - common-source low-threshold NMOS input of 3.3 mA under an NMOS cascode, folded into a wide PMOS cascode and a 4:1 NMOS mirror that gives the inversion, class-A output (0.8 mA PMOS source on a gate filtered to VDD, NMOS common-source pull-down carrying the Miller capacitors) in place of the specification's source-coupled class-AB output (review case L2), Rf 22.2 kohm with Cf 3.75 pF, Miller capacitors set for two equal closed-loop poles of Rf Cf / 2
     - VDD VSS IN PRE IB
     - 4.7 mA
   * - servo
     - integrator OTA on a low-passed PRE against V_BL with a 68 pF integrating capacitor, degenerated low-threshold PMOS source into IN with its gate bypassed to VDD
     - VDD VSS PRE IN V_BL IB
     - 0.1 mA
   * - gain_core
     - three two-stage Miller stages with matched resistor and capacitor units, nulling resistors, padded summing nodes, active clamps on gains 9 and 3, identical RC filters, a dummy comparator input on A1
     - VDD VSS PRE A9 A3 OUT9 OUT3 OUT1 V_X9 V_X3 V_X1 IB9 IB3 IB1
     - 3 x 1 mA
   * - comparator
     - differential preamplifier, StrongARM latch and SR latch; Q is high when INP is above INN
     - VDD VSS INP INN STROBE Q QB IB
     - 0.2 mA
   * - track_hold
     - 0.5 pF MIM hold capacitors, 3 ranges by 2 banks, low-threshold transmission gates whose wells sit on a node filtered from VDD by 110 kohm and 3.6 pF, bottom-plate sampling, flip-around onto the buffer
     - VDD VSS OUT9 OUT3 OUT1 SUM BUF VREF, phases
     - 0.2 mA
   * - out_buffer
     - two-stage Miller amplifier with a low-threshold PMOS input pair and a PMOS cascode on the output branch of its first stage, unity gain through the flipped hold capacitor; between samples SUM is pinned to VREF and the output stage is made a diode near 0.8 V
     - VDD VSS SUM BUF VREF IB RESET RESET_N
     - 2 mA
   * - clock_gen
     - phases and switch drivers from the kit's standard cells; the top, flip and reset drivers run from a rail filtered from VDD by 2 kohm and 50 pF
     - VDD VSS CLK BANK SEL9 SEL3 SEL1, phases
     - 0.5 mA
   * - range_select
     - SystemVerilog range selection with range hold, force mode and bank toggle, synthesised to sky130_fd_sc_hd and simulated as the kit's transistor netlists
     - clk_decide rst_n cmp9 cmp3 force force_range[1:0] range[1:0] sel9 sel3 sel1 bank
     - 0.1 mA

The held-sample gain of the output buffer rests on its loop gain. The first stage drives STAGE1 through a PMOS cascode whose gate sits at 0.77 of VREF, from a divider in the cell, which puts the loop gain at 10 kHz at 62.9 to 66.2 dB over the sign-off corners against 57.8 to 59.5 dB without it, at a crossover of 70 to 100 MHz and a phase margin of 63.5 to 69.3 degrees (buffer_loop, schematic). The diode side of the mirror has no cascode, because there it held the drain of M1 up while SUM kicks down at the flip (Output buffer cascode on the diode side). M2 is 1.2 times as wide as M1 to take out most of the offset that the unequal drain voltages of the pair would leave, and a capacitor on the reference diode filters its noise before it reaches the tail and the output source.

The detector cathode is on IN and its anode on the negative detector bias, so photocurrent and leakage flow out of IN. The servo must source the leakage plus (V_GS - V_BL)/Rf, up to about 30 uA at the slow corner, with at most 0.45 V across its degeneration.

The servo holds the mean of PRE, pulses included, at V_BL, so a sustained pulse train lowers the baseline between pulses by its mean photocurrent times Rf. At 4 pC every 4 us (1 uA) the range-9 baseline would rise by about 190 mV, past the top of its linear range. The servo's PRE input must therefore be slew-limited so that pulses hardly move its mean, and the datasheet must state the highest mean photocurrent. A slew-limited follower was built and run, with a baseline bench settled to the pulse train, and held the baseline within 0.73 mV at four corners, but it is not in the design, because with it the pk_spread row with mismatch failed at ff_cold (Servo follower and the mismatch run).

Range decision
--------------

The comparators sense the amplifier outputs A9 and A3 ahead of the RC filters, against V_TH. A clamped amplifier is therefore seen on the rising edge, while its filter output still lags inside the range. Sensing after the filter would pass a rising-edge sample of a 4 pC pulse as a valid range-9 sample reading 60% low.

range_select keeps a range that was exceeded at one decision deselected for the next three decisions. The filter output of an amplifier that has just left its clamp still carries the clamped history, so its first samples back in range would read low, and one decision of hold-off still leaves 1.9% of full scale (review case D1). The gain-1 amplifier carries a dummy comparator input on A1 so that the three amplifiers see the same load.

FORCE and FORCE_RANGE are static and asynchronous. FORCE passes a two-stage synchroniser on clk_decide. FORCE_RANGE is taken while FORCE is low and held while it is high, so the code must be set before FORCE is asserted, and its two bits can never reach the range one decision apart. FORCE_RANGE = 3 selects gain 1. The forced code reaches RANGE at the third decision after FORCE rises.

Levels
------

Figures are at the typical corner. The ladder carries half the bandgap branch current, and the branch resistors are the ladder's own units, so every tap is a fixed voltage that does not follow VDD. V_X1 is 0.752 V at tt, ss_cold and ff_cold and 0.750 V at ss_hot, and it moves by less than 0.1 mV per 10 mV of supply (operating point of the bias cell, schematic). Each tap is filtered by an RC of at least 10 us. Because the taps no longer scale with VDD, every level set by them sits 5% higher at 1.71 V and 5% lower at 1.89 V than the ratiometric ladder put it.

VREF alone stays a ratio of VDD (10 of 24 ladder units, filtered by 10 us). It appears at OUT only as the difference between its value at the sampling instant and its filtered value in the buffer, so its level does not enter the pedestal, and the output buffer's hold gain at ff_cold needs it near 0.79 V at 1.89 V.

.. list-table::
   :header-rows: 1

   * - Node
     - Baseline
     - Signal
   * - IN
     - V_GS of the input device, 0.55 to 0.8 V
     - virtual ground
   * - PRE
     - V_BL = 0.35 V
     - up to 0.8 V above it
   * - A9, A3, A1 and OUT9, OUT3, OUT1
     - V_OB = 1.15 V
     - down to 0.35 V, clamp knee at 0.30 V on A9 and A3
   * - V_X9, V_X3, V_X1
     - 0.43, 0.55 and 0.75 V
     - V_X = V_BL + (V_OB - V_BL)/(1 + G)
   * - V_TH
     - 0.47 V
     -
   * - SUM, VREF
     - 0.75 V, 5/12 of VDD
     - buffer reset level
   * - OUT
     - held range output plus the buffer offset
     - 0.35 to 1.25 V

Every stage has R_fb of 9 units of 2.5 kohm and R_in of 1, 3 and 9 units for gains 9, 3 and 1. The gain-1 input pair had too little headroom at 0.75 V and ss_cold, so its non-inverting input takes V_X3 and twelve units from its summing node to VSS bring its output baseline back to V_OB. Its noise gain is then 2.75, and its compensation and padding are scaled to that. The V_X1 tap of the ladder is left unused. Once the gain-3 stage passes its full scale, its pair moves V_X3 by a few millivolts through its gate charge, and the gain-1 stage repeats that step 2.75 times at A1, so the channel's top level adds 66 pF of MIM on V_X3 (Gain-1 reference moved by the overloaded gain-3 stage). The compensation capacitors (11.4 um MIM units) and summing-node padding follow each stage's noise gain (2, 5 and 10 units and 5 : 2 : 1 in the plain scheme), with the gain-9 compensation trimmed for the capacitance of its first-stage output, so the loops of the three stages have one crossover and one shape. The gain core is drawn (Gain core layout, in doc/), and the padding of each stage is cut by the wiring that extraction finds on its summing node, and the compensation part units of the three stages are trimmed on the extracted core in the pkratio bench, which loads the chain as the channel's top level does (its 66 pF on V_X3, its wire estimates and the back end's own cells). The input pairs have their bulk on PAIR_BULK, VDD through about 37 kohm with 10 pF to VSS, because wells on VDD itself carried the supply into the first stages and raised the aggressor error by 1700 to 1800 e. The body effect lifts each tail by about 0.2 V, so the gain-9 pair, whose gate sits at 0.43 V, keeps 0.19 V above V_DSAT with fast transistors at 85 C, where with its bulk on its source it kept 0.06 V and range 9 fell 0.36 ns behind the other two. The tails are 1 um long so that they keep their own margin below the lifted pair at 1.71 V and 85 C. The series current limit of each second stage is biased by an 80 uA replica, so it caps the stage near 2.7 mA at tt and stays in deep triode, about 18 mV at tt, through in-range pulses. At half that replica current the limit was 1.35 mA and its drop 34 mV, it degenerated the second stage, and the threshold mismatch of its small replica devices moved the stage delay by about 40 ps for each sigma. The nine-unit gain-1 input chain delays its current by the capacitance on its inner nodes, which the other two ranges lack, so a 2.1 um MIM bridge (CB_1) from PRE to the gain-1 summing node carries that share of the current and range 1 starts with the other two. The three stages share one PMOS bias reference and one tail reference, averaged from their three constant-gm currents, so the first-stage gm is equal in the three stages and follows 1/R of the same res_high_po as the filters. Each filter is about 2.1 kohm with 4.5 pF that includes the tracking hold capacitor. Matched units are separate instances so that mismatch draws each one.

Timing
------

CLK is 40 MHz. Each bank tracks for one period and holds for the next. Times are after the rising CLK edge at the pin that samples bank X, where CLK crosses half of VDD. They come from copies of the settle bench that write the phases with a 10 ps step, at tt and ff_cold on the schematic of the back end alone (CLK through 50 ohm with 0.1 ns edges, 50 fF on each RANGE bit, edges 2 to 7). Where a time moves from edge to edge, the range over the six edges is given. The settle bench itself, with its 0.1 ns step, prints the gain-1 select and the flip at 2.53 and 3.95 ns at tt, 2.34 and 3.71 ns at ss_hot, 2.17 and 3.44 ns at ss_cold and 1.95 and 2.99 ns at ff_cold (CI sign-off run). The whole channel was not timed.

The top plate of each hold capacitor is its VREF side and the bottom plate its filter side. The top plates open first, so the charge on each top-plate node is fixed at that instant and the bottom-plate switches' signal-dependent charge goes to a node that the buffer drives later. A scratch run with the opposite order raised the range-1 INL from 0.80 to 1.51% (inl deck with internal nodes, tt, schematic gain core).

.. list-table::
   :header-rows: 1

   * - Event
     - tt
     - ff_cold
   * - STROBE rises and the comparators decide; the ADC samples OUT and RANGE of the previous sample at 0.5 ns
     - 0.23 ns
     - 0.19 ns
   * - bank X top plates open (the sampling instant)
     - 0.48 ns
     - 0.39 ns
   * - bank X bottom plates open
     - 1.20 to 1.32 ns
     - 0.96 to 1.07 ns
   * - RESET is asserted, SUM is pinned to VREF and the output parks near 0.8 V
     - 1.54 to 1.55 ns
     - 1.17 ns
   * - bank Y leaves the buffer, after RESET: review case N4 is open (Buffer reset while bank Y is still flipped)
     - 1.69 to 1.93 ns
     - 1.29 to 1.52 ns
   * - clk_decide registers the range and the selects
     - 2.20 ns
     - 1.67 ns
   * - the selects change
     - 2.45 to 2.55 ns
     - 1.85 to 1.92 ns
   * - BANK toggles
     - 2.48 to 2.51 ns
     - 1.87 to 1.91 ns
   * - RANGE changes
     - 2.65 to 2.71 ns
     - 2.00 to 2.08 ns
   * - RESET is released
     - 3.42 ns
     - 2.57 ns
   * - bank Y top plates close and bank Y tracks until the next edge
     - 3.80 to 3.81 ns
     - 2.87 to 2.88 ns
   * - the selected capacitor of bank X flips onto the buffer
     - 3.87 to 3.90 ns
     - 2.91 to 2.93 ns
   * - bank Y bottom plates close
     - 3.90 to 3.92 ns
     - 2.95 to 2.96 ns
   * - OUT within 0.1% of the range full scale (settling row, 15 ns after the flip)
     - 19 ns
     - 18 ns
   * - OUT still within 0.1% of the held sample, apart from the kick of the testbench's ADC switch (edges 2 and 3)
     - until 26.41 ns
     - until 26.05 ns

The latency is one period.

Budgets
-------

Budgets are at OUT9, where 1.62 V/pC makes one electron 0.26 uV at the sampled peak. ENC is an estimate from .noise at the range-9 filter output, with the shot noise of the leakage, the sampled kT/C of the hold capacitor and the buffer noise added in quadrature.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Budget
     - Specification
   * - ENC at range 9, 50 pF, 1 uA
     - 2450 e
     - 4000 e (stretch 3000 e)
   * - delay mismatch between ranges
     - 0.25 ns, 1.5% of Pk-1/Pk
     - 2%
   * - buffer settling from reset, step up to 0.48 V
     - tau about 1.5 ns, phase margin 70 deg
     - 0.1% in 15 ns
   * - supply aggressor at OUT9
     - front end 0.3 mV, gain stage and references 0.2 mV, back end 0.15 mV
     - 3000 e (0.78 mV)
   * - baseline shift at OUT9
     - 3 mV
     - 5 mV
   * - power
     - 13 mA, 23 mW
     - 30 mW
   * - phase margin
     - preamp and gain stages 60 deg, buffer 70 deg, servo 45 deg
     -

Verification
------------

Every bench is a plain ngspice deck in benches/ run by signoff at the corners tt, ss_hot (1.71 V, 85 C), ss_cold (1.71 V, 0 C) and ff_cold (1.89 V, 0 C). Signals and CLK enter through real source impedances with real edges, and OUT is taken by a clocked 2 pF sampling switch of kit transistors that opens 0.5 ns after the rising edge. Pulses are at least 400 ns apart. Figures that need more than ngspice's own measures are computed by pumrix.post from the waveforms that a deck writes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Circuit and figures
   * - channel
     - whole channel: FORCE through the three codes with no charge (pedestals), then five charges from 0.15 to 3 pC at five sampling phases; charge_error_pct from the peak sample and its RANGE pedestal, range_errors counts every automatic sample whose code or value disagrees with the unclamped range-1 filter output, power_mw in an idle window
   * - enc
     - front end and gain_core, .noise at OUT9, buffer noise and kT/C, OUT9 peak gain from a transient; enc_e (estimate)
   * - inl
     - channel forced to range 1, 1 ns charges from 2% to 100% of 4 pC at one phase; inl_pct from a fitted line
   * - pkratio
     - bias, front end and gain_core loaded as the pumrix top level loads them (66 pF on V_X3, wire estimates, track-and-hold with bank A tracking and bank B holding, both comparators with STROBE low, output buffer in reset with 2 pF on OUT), 0.3 pC at five phases; spread_pct of Pk-1/Pk across ranges
   * - settle
     - back end with logic and comparators, range changes from the filter nodes; error_pct 15 ns after the flip
   * - aggressor
     - two copies of the channel forced to range 9, one with a 20 mV peak-to-peak square on VDD at 37 MHz with 1 ns edges, one on a steady supply; error_e from the peak difference of their words, at reltol = 1e-4
   * - bank
     - bias and back end with the filter outputs at the baseline, ranges stepped by the comparator inputs; bank_offset_mv, the worst difference between the two banks' mean words in one range, at reltol = 1e-4
   * - baseline
     - front end and gain_core, leakage 10 nA to 10 uA; shift_mv at OUT9
   * - servo_loop, preamp_loop, gain_loop, buffer_loop
     - loop gain by a probe in the loop; phase_margin_deg, and for the buffer the loop gain at 10 kHz (gain_dc) and 100 kHz (gain_low)
   * - startup
     - bias from supply ramps of 10 ns and 100 us; start_us
   * - power_split
     - the channel's blocks each on a 1 mohm shunt from the supply, clock running, no charge; each block's mean current and power (no row)
   * - model
     - block runs, the Python model, and a transistor run of the range-9 peak sample; error_pct, and transistor_gain_error_pct against the conversion formula at tt
   * - logic, flow
     - Icarus self-checking and reset benches; the stock OpenROAD flow on sky130hd
