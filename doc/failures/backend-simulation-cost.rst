Back-end simulation cost
========================

The channel bench at tt (schematic, 2.35 us) took 11 min 20 s of one CPU against its 6 minute cap. About 140 time points fall in every 25 ns period, mostly at the rising edge, around the flip and at the falling edge, where the comparators reset and the delay chain of clock_gen runs down again.

clock_gen was cut from 298 to 238 transistors. The bottom plates now open from a shared window (one delay after the top plates) instead of a delay cell and an OR gate per bank. The top and flip phases come from NAND gates that give the inverted phase directly, with one driver each. The comparator reset devices and the STROBE inverter are twice as wide, so that the latch nodes fall in one short edge.

Hand-run 300 ns decks of the channel at tt, started together, took 30.3 s per 100 ns before and 29.0 s after, with 1682 and 1639 accepted time points. The saving is 4%, and the channel still exceeds its cap. A time-point count of the new deck still shows about 30 points in the first nanosecond after the rising edge and about 30 in the nanosecond after the falling edge.
