Gain core wiring on the summing nodes
=====================================

The first drawn gain core placed the 2.5 kohm units of all three stages in one interleaved array and the compensation and padding units of all three in one interleaved column, with every net running to metal4 trunks above the block.
Extraction put 220, 167 and 201 fF on the gain-9, gain-3 and gain-1 summing nodes, against padding of about 800, 210 and 90 fF, and 300 to 400 fF on the amplifier outputs.
The core_shape bench gave a Pk-1/Pk spread of 7.3% at tt on the extracted core against 0.66% on the schematic, with range 1 the slowest.
Because the gain-1 padding is the smallest, its summing node lost the ratio to its noise gain that the other two keep.

The core was redrawn as one slice a stage (padding and compensation units, transistors, resistor array), so the summing node, the compensation node and the amplifier output stay inside the slice and meet on metal4 straps at their own height. The nodes inside each resistor chain were then moved off the bus onto metal3 lanes over the array, which brought them from 9 to 16 fF down to 4 to 6 fF.
The extracted summing nodes then carried 78, 42 and 39 fF, and the padding was cut by that wiring less the 10 fF that the schematic had estimated (CP5_9 to 5.6 um, CQ_3 to 4.25 um, CQ_1 to 5.2 um).
With the padding matched, gain 3 led and gain 1 trailed by about 1% in Pk-1/Pk at tt, so gain 3 got a compensation part unit CCX_3 of 4.2 um and the gain-1 part unit went from 5.2 to 3.0 um.
The pkratio bench (extracted, nominal) then gave 1.25% at tt, 1.06% at ss_hot, 1.22% at ss_cold and 1.42% at ff_cold, against 2.76% at ff_cold before the part units were retrimmed. The wiring does not follow the process corners as the MIM units and devices do, so the ranges still differ by up to 1.4% where a sampling phase falls early on the rising edge.
