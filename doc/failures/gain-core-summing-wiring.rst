Gain core wiring on the summing nodes
=====================================

The first drawn gain core placed the 2.5 kohm units of all three stages in one interleaved array and the compensation and padding units of all three in one interleaved column, with every net running to metal4 trunks above the block.
Extraction put 220, 167 and 201 fF on the gain-9, gain-3 and gain-1 summing nodes, against padding of about 800, 210 and 90 fF, and 300 to 400 fF on the amplifier outputs.
The core_shape bench gave a Pk-1/Pk spread of 7.3% at tt on the extracted core against 0.66% on the schematic, with range 1 the slowest.
Because the gain-1 padding is the smallest, its summing node lost the ratio to its noise gain that the other two keep.

The core was redrawn as one slice a stage (padding and compensation units, transistors, resistor array), so the summing node, the compensation node and the amplifier output stay inside the slice and meet on metal4 straps at their own height.
The extracted summing nodes then carried 81, 46 and 50 fF, and the padding was cut by that wiring less the 10 fF that the schematic had estimated (CP5_9 to 5.3 um, CQ_3 to 4.0 um, CQ_1 to 4.55 um).
Gain 3 then led the other two by about 1% in Pk-1/Pk, so gain 3 got a compensation part unit CCX_3 of 3.6 um and the gain-1 part unit went from 5.2 to 3.8 um.
The core_shape bench (extracted, tt) then gave 0.81% and pkratio (extracted, tt) 0.73%.
