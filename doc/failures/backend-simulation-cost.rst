Back-end simulation cost
========================

The channel bench at tt (schematic, 2.35 us) took 11 min 20 s of one CPU against its 6 minute cap. About 140 time points fall in every 25 ns period, mostly at the rising edge, around the flip and at the falling edge, where the comparators reset and the delay chain of clock_gen runs down again.

clock_gen was cut from 298 to 238 transistors. The bottom plates now open from a shared window (one delay after the top plates) instead of a delay cell and an OR gate per bank. The top and flip phases come from NAND gates that give the inverted phase directly, with one driver each. The comparator reset devices and the STROBE inverter are twice as wide, so that the latch nodes fall in one short edge.

Hand-run 300 ns decks of the channel at tt, started together, took 30.3 s per 100 ns before and 29.0 s after, with 1682 and 1639 accepted time points. The saving is 4%, and the channel still exceeds its cap. A time-point count of the new deck still shows about 30 points in the first nanosecond after the rising edge and about 30 in the nanosecond after the falling edge.

Solver and maximum step
-----------------------

ngspice on this machine uses its default sparse solver unless a deck asks for KLU. Hand-run 400 ns copies of the channel deck at tt on the schematic, run one after the other, took 149 s with the default solver, 92 s with KLU and 78 s with KLU and a 2 ns maximum step (the step was 0.5 ns, set by the print step). KLU gave the same ADC words to 1.5 uV. The 2 ns step moved them by up to 0.37 mV, which is inside the scatter that the default tolerance leaves on the hold nodes, and cut the time points from 2330 to 2049. Gear integration took 100 s with KLU and more time points. A truncation tolerance of 10 saved another 22%, but the channel then counted 2 range errors at tt (channel, schematic), so it was dropped.

The channel, inl, settle, aggressor and bank decks now use KLU, and the channel and inl decks a 2 ns maximum step. .noise stays on the default solver, because KLU breaks it.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - channel, before (CI sign-off run)
     - 587 to 641 s over the corners
     -
     -
     -
   * - channel, after
     - 422 s
     - 371 s
     - 347 s
     - 349 s
   * - inl, before (CI sign-off run)
     - 551 to 609 s over the corners
     -
     -
     -
   * - inl, after
     - 348 s
     - not run
     - not run
     - not run

The times after are CPU seconds of single runs with two simulations of this worktree and those of three other worktrees sharing 8 cores, so they carry the load of the machine. The same deck took 292 to 445 s on an intermediate design state in an earlier round, so the load moves these times by a quarter. Under this load the channel stays near the 6 minute cap and exceeds it at tt. The inl bench was run at tt only after its change.

The aggressor bench now runs two channels at reltol = 1e-4 and takes 367 to 547 s over the four corners (175 to 207 s before), and the new bank bench takes 125 to 180 s. Their time-outs are 30 and 13 minutes.
