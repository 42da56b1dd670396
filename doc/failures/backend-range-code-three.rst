Range code 3 at ff_hot_low
==========================

The channel bench at the crossing corner ff_hot_low (ff, 1.71 V, 85 C, resistors and capacitors low) gave one automatic word with RANGE = 3, a code that automatic ranging never selects (``signoff sim tools/crossings.toml channel --corner ff_hot_low``, extracted gain core). RANGE[0] rose at 1627.5 ns, in the middle of a period, while RANGE[1] fell only at the next decision, so the word of the sample at 1612.5 ns read 11 between 10 and 01. The suspected cause was a comparator that resolved at the clk_decide edge and was taken differently by the flip-flops of the two RANGE bits.

Cause in the waveform
---------------------

The saved nodes of the failing run held only RANGE. A copy of its deck that stopped at 1700 ns and also saved the comparator outputs, clk_decide, the selects and the inner nodes of the RANGE[0] flip-flop repeated the event and does not show that hazard:

- Every comparator output settled 0.24 to 0.46 ns after STROBE, at least 1.49 ns before clk_decide rose (2.06 to 2.22 ns after CLK). At the decision of 1612.5 ns A9 and A3 stood 0.37 and 0.58 V above V_TH.
- The D input of the RANGE[0] flip-flop rose 0.5 ns after that decision, once the gain-3 hold count had reached zero, and stayed high. The output followed 12.7 ns later, at the falling edge of clk_decide, where no flip-flop should take its input.
- ngspice crossed that falling edge in steps of 0.27 to 0.29 ns (clk_decide from 1.29 to 0.18 V in one step), longer than the inner clock delays of the flip-flop, and in that step its master node and its slave node moved together.

The flip-flop therefore raced through at the falling clock edge, most likely in the integration rather than in the circuit. No run with finer steps was made to settle this.

Register for each comparator
----------------------------

In range_select each RANGE bit and each select was a flip-flop of its own behind combinational logic of cmp9 and cmp3, and each comparator went to five flip-flops. A comparator that resolves at the clk_decide edge can then be taken differently by two of them and give code 3, or two selects at once, which flips two hold capacitors onto the buffer.

A copy of range_select took each comparator in exactly one flip-flop (exceeded9, exceeded3) and decoded RANGE and the selects from registered state. The hold-off counters and the forced code ran one decision behind these flip-flops, and a hold count above zero was repeated in a flip-flop of its own (held9, held3) so that the counters stayed off the output paths. The codes, the hold-off, the force path and the latency were unchanged (logic bench, and 200 000 random cycles against the old RTL with 0 mismatches), and every register state decoded to one valid code and one select. Synthesis needed lpflow cells excluded, because abc picked isolation cells for the new logic.

Results
-------

The logic figures come from ``make logic``, ``bash flow/run.sh`` and the logic bench on a copy patched with tests/faults/range_hold_one.patch, which applies unchanged.

.. list-table::
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - logic bench and reset test, failures
     - 0
     - 0
   * - range_hold_one fault, failures
     - 328
     - 328
   * - flow setup slack, worst
     - 0.0019 ns (cmp3 input)
     - 0.0222 ns (force_range[0] input)
   * - flow setup slack of cmp9 and cmp3
     - 0.053 and 0.002 ns
     - 0.642 and 0.652 ns
   * - flow setup slack of the outputs
     - 1.02 to 1.37 ns
     - 0.21 to 0.29 ns
   * - flow hold slack, routing violations
     - 0.1499 ns, 0
     - 0.1096 ns, 0
   * - channel at tt: channel_charge, channel_ranges, power
     - 4.908%, 0, 19.27 mW
     - 5.077%, 0, 19.27 mW
   * - channel at ff_hot_low: range_errors
     - 9, one of them code 3
     - 9, none with code 3

The channel figures come from ``signoff sim signoff/pumrix.toml channel --corner tt`` and ``signoff sim tools/crossings.toml channel --corner ff_hot_low`` with the extracted gain core. The tt figures before the change come from the same command on the old logic, which repeats the CI sign-off run to the last digit, and the ff_hot_low figure before it from the run that found the word.

At tt channel_charge missed its 5% by 0.077%. The words of the two tt runs differ by at most 0.74 mV, with either sign from word to word, and the 2 pC charge in range 1 moved by 0.17% with them. That is the size of the scatter of the hold nodes at the default tolerance (Bank offset read from a noisy fit), and the row had only 0.09% of margin, but whether the scatter or the new logic (later selects, other gates on the supply) moved it was not separated.

At ff_hot_low seven of the nine errors are range-9 words 3 to 13% of full scale off, a matter of the gain-9 stage at that corner. The other two are new. In a copy of the deck to 1215 ns with the flip phases saved, the BANK flip-flop toggled at the falling edge of clk_decide at 1202.5 ns in the same kind of step, so the range-3 capacitor of the tracking bank was flipped onto the buffer and the word of 1187.5 ns read 4.8% of full scale low. The word of 1662.5 ns reads 7.6% low after the same kind of step in OUT, which was not traced further. The new logic removed code 3 and double selects, but not this race, and the bank flip-flop is the same in the old logic.

Timing
------

Times after the CLK edge at the pin, from a copy of the settle bench with each logic that wrote the phases (schematic, RANGE loaded with 50 fF). clk_decide is taken over eight edges and the other events over the four edges that change the range.

.. list-table::
   :header-rows: 1

   * - Event
     - tt before
     - tt after
     - ss_hot before
     - ss_hot after
   * - clk_decide rises
     - 2.23 to 2.28 ns
     - 2.25 to 2.31 ns
     - 1.93 to 1.98 ns
     - 1.96 to 2.00 ns
   * - last select edge
     - 2.53 to 2.60 ns
     - 2.77 to 2.96 ns
     - 2.33 to 2.49 ns
     - 2.64 to 2.94 ns
   * - last RANGE edge
     - 2.71 to 2.81 ns
     - 2.91 to 3.28 ns
     - 2.62 to 2.69 ns
     - 2.85 to 3.36 ns
   * - flip
     - 3.96 to 4.12 ns
     - 4.00 to 4.13 ns
     - 3.68 to 4.11 ns
     - 3.66 to 4.14 ns

Edge by edge, the selects come 0.17 to 0.42 ns later at tt and 0.15 to 0.61 ns later at ss_hot, and RANGE 0.20 to 0.47 and 0.22 to 0.70 ns later. The shortest time from the last select edge to the flip falls from 1.39 to 1.07 ns at tt and from 1.24 to 0.77 ns at ss_hot.

Outcome
-------

range_select keeps its earlier structure. The change removed a code that the run showed to come from the integration of a falling clock edge rather than from the comparators, while it took channel_charge at tt past its limit and cut the output slack to 0.21 ns. The race at the falling edge of clk_decide, in RANGE[0] and in BANK, remains at ff_hot_low and is listed with the crossing runs. A channel run with a shorter largest step at the clock edges would show whether the circuit races as well, and costs CPU time that the channel bench already exceeds.
