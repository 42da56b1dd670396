Range 1 starting late on the extracted core
===========================================

With the first trims on the extracted core, pkratio with its 10 mismatch samples gave 2.94% at ff_cold (extracted, three samples above 2%), where the schematic had given 1.76%.
The first pulse of the nominal run shows the range-1 output crossing 10% of its height about 0.1 ns after range 9 once the padding and part unit were set for the shorter input chain below, while it reached 90% 0.17 ns earlier (pkratio, ff_cold, extracted).
The phase whose Pk-1 falls at 17% of the peak sees the late start, and the phases near the top see the fast rise, so no single compensation trim matched both at every corner.

The gain-1 input is nine 2.5 kohm units in series, against one unit for gain 9 and three for gain 3.
Every inner node of that chain carries the poly capacitance of the resistors and their wiring, so the current into the summing node follows the input with an RC delay that the other two ranges do not have.
Adding 3.3 fF to each inner node of the gain-1 input chain moves its 10% crossing 0.13 ns later (core_shape, ff_cold, extracted netlist with the added capacitors), and 20 fF on each inner node of the gain-1 feedback chain moves it 0.15 ns later as well, so the delay of the feedback chain does not cancel that of the input chain.

Drawing the gain-1 input units as one block of neighbours with short jumpers took the wiring on its inner nodes from 4.8 to 8.6 fF down to 2.2 to 2.7 fF.
Most of what was removed was coupling to the lanes of the other chains, and the capacitance to VSS only fell from about 2.6 to 2.0 fF a node, so the 10% crossing at ff_cold stayed at 12.78 ns with the old trims (core_shape, extracted).

The fix is a MIM bridge, CB_1 (2.1 um, about 10 fF at tt), from PRE to the gain-1 summing node.
It carries the share of the input current that the inner nodes of the chain hold back, and it moves with the cap corner as the poly capacitance of the resistors does.
Gain 1 then starts with gain 9 and rises faster, so CCX_1 went from 3.0 to 6.0 um, and CQ_1 stays at 5.2 um because the bridge adds to the summing node what the shorter jumpers took off.
Gain 3 started up to 70 ps ahead of gain 9 and rose more slowly, and more padding with a smaller part unit (CQ_3 5.6 um, CCX_3 2.0 um) gives it the same onset and rise.

.. list-table::
   :header-rows: 1

   * - Extracted core, pkratio at ff_cold
     - 10% crossing, gains 9, 3, 1
     - Nominal
     - Worst of 10 samples
   * - first trims on the extracted core
     - 12.76, 12.73, 12.78 ns
     - 1.42%
     - 2.94%
   * - input chain as neighbours, CQ_1 5.65 um, CCX_1 4.2 um
     - 12.76, 12.73, 12.86 ns
     - 2.56%
     - not run
   * - bridge CB_1 and the trims above
     - 12.76, 12.76, 12.75 ns
     - 0.57%
     - 1.66%
