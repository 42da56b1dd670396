Gain core layout
================

The gain core is drawn by layout/gain_core.tcl, which Magic runs in batch with the sky130A rcfile (``make layout``) and which writes build/layout/gain_core.gds. Every device comes from the kit's own generators (sky130::*_draw through magic::gencell_makecell), and the script adds only boxes, vias and labels. ``make layout-plot`` draws doc/gain_core_layout.png from the GDS with KLayout's Python module.

.. image:: gain_core_layout.png

Floorplan
---------

The block is 498 um by 361 um (0.180 mm2). From left to right it holds one slice a stage, for gains 9, 3 and 1, then the filter capacitor array and the bias bypass capacitors. Each slice has three columns:

.. list-table::
   :header-rows: 1

   * - Column
     - Contents
   * - capacitors
     - the stage's summing-node padding units at the height of its input pair, then its compensation units
   * - transistors
     - one device a row, from the bias diodes at the bottom through the tail, input pair and mirror (each pair side by side in one row), second stage, nulling resistor, filter resistor, clamp and current limit
   * - resistors
     - the stage's 2.5 kohm units in one array, the units on the summing node and the output nearest its centre

Devices are placed with their generated guard rings. Every NMOS ring, resistor ring and MIM bottom plate of a dummy goes to VSS, which is the only substrate tie. The PMOS rings go to each device's own bulk net (TAIL for the input pairs).

Wiring follows one pattern in every column. Each terminal gets a via and a metal2 stub (metal4 on a MIM top plate) running right to a metal3 track of its own net in the bus beside the column. The nodes between two units of a resistor chain are the exception: they join on metal3 lanes over the resistor bodies inside the array. Nets that stay inside a slice meet on metal4 straps at the height of their own stubs. Supplies, bias nets, PRE and the filter outputs meet on metal4 trunks above all columns, and the ports are labelled on those trunks (A9 and A3 on their straps, and V_X1, which nothing inside uses, on a short metal4 piece). The input pairs and the mirrors are drawn as two identical generated devices side by side, and the three slices are drawn by one loop, so the three stages have the same devices in the same places.

Arrays
------

The resistor array of each stage puts its feedback (F), input (I) and, for gain 1, ground (G) units in a common-centroid order built from half the units and its mirror, with the odd units in the middle, and a dummy at each end. The units share their ring straps.

.. list-table::
   :header-rows: 1

   * - Stage
     - Order (between dummies)
   * - gain 9
     - FFFF FI FFFF
   * - gain 3
     - FFIFF FI FFIFF
   * - gain 1
     - GFIGFIGGFIGFIG FI GIFGIFGGIFGIFG

The twelve filter capacitor units of the three ranges (21.8 um MIM, four a range) are interleaved as 9 3 1 1 3 9 9 3 1 1 3 9 between two dummies, so the three filters share one centroid. The three filter resistors are the same generated device in the same row of each slice. The compensation and padding units stay in their own slice; the design failure note "Gain core wiring on the summing nodes" gives the reason they are not interleaved across the ranges.

Verification
------------

``signoff run signoff/gain_core.toml`` checks the layout against build/netlist/gain_core.spice. The stages carry no estimated wire loads any more, and the padding and compensation part units are trimmed to the extracted wiring.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - DRC, KLayout deck and Magic rules
     - 0 errors
   * - LVS, Magic and netgen
     - match, 523 devices
   * - extracted wiring
     - see the table below

Extracted wiring on the nodes that set the shape, from ``signoff extract signoff/gain_core.toml gain_core`` (sum of every capacitor on the net):

.. list-table::
   :header-rows: 1

   * - Net
     - Gain 9
     - Gain 3
     - Gain 1
   * - summing node
     - 78 fF
     - 42 fF
     - 39 fF
   * - compensation node
     - 38 fF
     - 88 fF
     - 116 fF
   * - of which to the amplifier output, in parallel with the compensation units
     - 21 fF
     - 63 fF
     - 86 fF
   * - amplifier output
     - 138 fF
     - 202 fF
     - 248 fF
   * - filter output
     - 309 fF
     - 302 fF
     - 279 fF
   * - first-stage output
     - 47 fF
     - 47 fF
     - 47 fF
   * - nodes inside the resistor chains, each
     - 4.4 fF
     - 4.9 fF
     - 5.8 fF

Figures on the extracted core
-----------------------------

The channel rows simulate the extracted netlist, because signoff/pumrix.toml gives gain_core its layout. The loop-gain bench breaks each loop inside a stage, which the drawn core has no place for, so gain_loop takes the stages from their schematics.
