Gain-9 input pair near triode when fast and hot
===============================================

At the crossing of the fast process with 85 C and 1.71 V, the run shape_cross gave a gain-9 DC loop gain of 26.5 dB against 35 to 39.5 dB at the sign-off corners, and a pkratio spread of 1.76%, from the schematic.
An operating point at the same conditions showed both gain-9 pair devices with about 0.06 V of margin above their saturation voltage, also from the schematic.
The pair source sits one low-threshold PMOS gate-source voltage above V_X9 (0.41 V), while its drains are held at about 0.64 V by the mirror and the second-stage gate, so the margin is roughly V_X9 plus the PMOS threshold minus 0.64 V, and the threshold falls to 0.24 V there.
Widening the first-stage mirror three times raised the margin of the mirror-side device to 0.18 V and left the other at 0.06 V.
A second-stage device three times wider gave the second-stage side 0.13 V, but it slowed gain 9 against the other stages, and the trims of all three stages would have to be redone with it (scratch runs).
This is not fixed.
