Gain-1 tail out of saturation at ss_cold
========================================

An operating point at ss_cold of the gain stages on V_X1 = 0.71 V showed the gain-1 tail with 0.19 V across it and a saturation voltage of 0.20 V, from the schematic.
The input pair common mode on V_X1 left too little of the 1.71 V supply above the pair.

The gain-1 pair now takes its reference from V_X3, and 12 resistor units (30 kohm) from its summing node to VSS hold the output baseline near 1.16 V.
The resistor raises the gain-1 noise gain from 2 to 2.75, so its compensation was rescaled to 7 units plus a 5.2 um part unit and its padding to one 6.4 um capacitor.
The V_X1 port of gain_core is left unconnected.
In the same operating point the gain-1 tail now has 0.19 V of margin above its saturation voltage, and the gain_loop run shape_final gives gain 1 a phase margin of 73 to 74 deg at every corner.
