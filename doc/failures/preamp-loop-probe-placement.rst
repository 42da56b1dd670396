Preamp loop probe placement
===========================

Rf and Cf are inside the preamp cell, on its IN pin, so no wire outside the cell lies in the
preamp loop. A Tian probe placed between the detector side and the IN pin measured only the
servo loop. It found a crossover of 28 kHz, a margin of 63 deg and -107 dB at 10 MHz (schematic,
scratch copy of the preamp_loop deck at tt), and that margin would have passed the preamp row.
The bench now cancels the current of Rf and Cf at PRE and IN with copies driven from those nodes
and closes the loop through a third pair on the detector side, so the whole loop passes the probe.
An untouched front end in the same deck checks that the closed loops agree within 0.1%.
The earlier two-copy estimate gave 62.7 deg at tt, against 66.1 deg from the probe.
