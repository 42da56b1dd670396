Gain core layout
================

The gain core is drawn by layout/gain_core.tcl, which Magic runs in batch with the sky130A rcfile (``make layout``) and which writes build/layout/gain_core.gds. Every device comes from the kit's own generators (sky130::*_draw through magic::gencell_makecell), and the script adds only boxes, vias and labels. ``make layout-plot`` draws doc/gain_core_layout.png from the GDS with KLayout's Python module.

.. image:: gain_core_layout.png

Floorplan
---------

The block's bounding box is 463 um by 403 um, and the signoff run of signoff/gain_core.toml gives gain_core.area_um2 = 186,597. From left to right it holds one slice a stage, for gains 9, 3 and 1, then the filter capacitor array, and the bias bypass capacitors with the well filter of the input pairs (RPB and CPB) at the top of their column. Each slice has three columns:

.. list-table::
   :header-rows: 1

   * - Column
     - Contents
   * - capacitors
     - the stage's summing-node padding units at the height of its input pair (for gain 1 also the bridge CB_1 from PRE), then its compensation units
   * - transistors
     - one device a row, from the bias diodes at the bottom through the tail, input pair and mirror (each pair side by side in one row), second stage, nulling resistor, filter resistor, clamp and current limit
   * - resistors
     - the stage's 2.5 kohm units in one array, the units on the summing node and the output nearest its centre

Devices are placed with their generated guard rings. Every NMOS ring, resistor ring and MIM bottom plate of a dummy goes to VSS, which is the only substrate tie. The PMOS rings go to each device's own bulk net (PAIR_BULK, the filtered VDD, for the input pairs).

Wiring follows one pattern in every column. Each terminal gets a via and a metal2 stub (metal4 on a MIM top plate) running right to a metal3 track of its own net in the bus beside the column. The nodes between two units of a resistor chain are the exception. They join on metal3 lanes over the resistor bodies inside the array, or, where the two units are neighbours joined at the same end, on a metal3 jumper beside their heads. Nets that stay inside a slice meet on metal4 straps at the height of their own stubs. Supplies, bias nets, PRE and the filter outputs meet on metal4 trunks above all columns, and the ports are labelled on those trunks (A9 and A3 on their straps, and V_X1, which nothing inside uses, on a short metal4 piece). The input pairs and the mirrors are drawn as two identical generated devices side by side, and the three slices are drawn by one loop, so the three stages share one arrangement.

Arrays
------

The resistor array of each stage puts its feedback (F), input (I) and, for gain 1, ground (G) units in a common-centroid order built from half the units and its mirror, with the odd units in the middle, and a dummy at each end. The units share their ring straps. The nine gain-1 input units are the exception: they lie together in the middle, in chain order from the summing node outward, and each pair of neighbours is joined at alternate ends by a jumper, so the inner nodes of that chain carry the least wiring (see the design failure note "Range 1 starting late on the extracted core"). The feedback and ground units of gain 1 are placed around them as before, and the centroids of the input and feedback units lie half a unit either side of the array's centre.

.. list-table::
   :header-rows: 1

   * - Stage
     - Order (between dummies)
   * - gain 9
     - FFFF FI FFFF
   * - gain 3
     - FFIFF FI FFIFF
   * - gain 1
     - GFGFGGFGFG F IIIIIIIII GFGFGGFGFG

The twelve filter capacitor units of the three ranges (21.8 um MIM, four a range) are interleaved as 9 3 1 1 3 9 9 3 1 1 3 9 between two dummies, so the three filters share one centroid. The three filter resistors are the same generated device in the same row of each slice. The compensation and padding units stay in their own slice; the design failure note "Gain core wiring on the summing nodes" gives the reason they are not interleaved across the ranges.

Verification
------------

``signoff run signoff/gain_core.toml`` checks the layout against build/netlist/gain_core.spice, in which the stages carry no estimated wire loads any more. Its last run ended in SIGNOFF PASS.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - drc (KLayout deck and Magic rules)
     - 0 errors
   * - lvs (Magic and netgen)
     - match, 524 extracted devices
   * - pex
     - gain_core.wiring_fF = 6059 fF in all
   * - spec
     - core_shape met at the four corners (table below)
   * - faults
     - filter_unit_left_off caught by lvs

The planted fault (tests/faults/filter_unit_left_off.patch) leaves one of the four range-3 filter units out of the filter array, and lvs fails with it in place.

Extracted wiring on the nodes that set the shape, from ``signoff extract signoff/gain_core.toml gain_core`` (sum of every capacitor on the net):

.. list-table::
   :header-rows: 1

   * - Net
     - Gain 9
     - Gain 3
     - Gain 1
   * - summing node
     - 78 fF
     - 44 fF
     - 44 fF
   * - compensation node
     - 38 fF
     - 87 fF
     - 119 fF
   * - of which to the amplifier output, in parallel with the compensation units
     - 21 fF
     - 61 fF
     - 89 fF
   * - amplifier output
     - 138 fF
     - 200 fF
     - 256 fF
   * - filter output
     - 309 fF
     - 302 fF
     - 279 fF
   * - first-stage output
     - 46 fF
     - 47 fF
     - 47 fF
   * - nodes inside the input chain, each
     - none
     - 4.5 and 7.1 fF
     - 2.2 to 2.7 fF
   * - nodes inside the feedback and ground chains, each (mean)
     - 4.4 fF
     - 4.7 fF
     - 5.5 fF

Figures on the extracted core
-----------------------------

The channel rows simulate the extracted netlist, because signoff/pumrix.toml gives gain_core its layout. The loop-gain bench breaks each loop inside a stage, which the drawn core has no place for, so gain_loop takes the stages from their own schematic netlists (build/netlist/gain_stage9.spice and the others), without wiring.

The rows on the extracted core by corner are in the datasheet's results (the CI script's sign-off run). The pkratio bench loads the core as the channel's top level does (the 66 pF on V_X3, the wire estimates and the back end's cells), and at the crossing corners of tools/crossings.toml it gives 0.83% at ff_hot_low, 0.80% at ff_hot_high (1.39% worst of 10 mismatch samples), 0.89% at ss_hot_rc_low (1.77%) and 0.30% at ff_cold_rc_high (signoff sim runs, extracted core).

The gain-1 input chain has no counterpart in the other ranges, and the poly capacitance and wiring on its eight inner nodes delay the onset of range 1. The bridge CB_1 from PRE to the gain-1 summing node carries that share of the input current (design failure note "Range 1 starting late on the extracted core"). The trims set on the extracted core in the loaded pkratio bench are CQ_1 5.2 um, CQ_3 5.6 um and CP5_9 5.6 um for the padding, and CCX_9 10.6 um, CCX_3 2.8 um and CCX_1 7.9 um beside the 11.4 um compensation units; the attempts are recorded as "Pk-1/Pk spread with mismatch", attempts 1 to 7.
