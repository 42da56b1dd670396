Summing-node padding did not track with process
===============================================

The gain-1 summing node is mostly the gate capacitance of its input pair, while gain 9 is padded with MIM units.
With a pair of W = 120 um and L = 0.75 um (about 0.38 pF) nearly all of the gain-1 summing-node capacitance was MOS.
Gain 1 then moved about 0.2 ns later against gain 9 from ss_cold to ff_cold, because the MOS and MIM capacitances shift in opposite directions between those corners.
The best trim of the padding and compensation units in scratch pkratio runs still left 1.5% at ss_cold or ff_cold, from the schematic.

A pair of W = 100 um and L = 0.6 um halved the drift, and the same pair at L = 0.5 um brought it to 0.02 ns, in scratch runs from the schematic.
The mismatch samples remained more sensitive than with the original pair, which is recorded under the range-9 stage noise.
