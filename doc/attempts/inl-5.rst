Range-1 INL, attempt 5
======================

The clock generator now takes bank Y off the buffer before RESET (review case N4, Buffer reset while bank Y is still flipped). A scratch copy of the inl deck that also wrote PRE, A1, OUT1, both range-1 hold capacitor plates, the buffer's SUM and OUT gave 0.80% before the change and 0.84% after it (tt, schematic gain core, 376 s each), against the 0.3% row. The capacitor now returns to track from its own held sample instead of the park level. The compression from 1.2 to 4 pC fell from 3.50 to 3.22%, but the 0.08 pC point fell from 0.189 to 0.177 V/pC, which set the INL.

The same deck with the bottom plates opening before the top plates, as review case N3 proposed, gave 1.51%, and the held swing per pC rose by 8%. The top plates are the VREF side of the hold capacitors, so the present order is already bottom-plate sampling and was kept.

The run with the changed clock splits the compression from 1.2 to 4 pC as follows. Each share is the change of one node's gain per pC against the node before it, and the INL is that of the node itself.

.. list-table:: range-1 compression by stage, tt, schematic gain core
   :header-rows: 1

   * - Node
     - Share from 1.2 to 4 pC
     - INL of the node
   * - PRE peak (preamp)
     - -0.11%
     - 0.10%
   * - A1 peak (gain-1 stage)
     - -1.59%
     - 0.47%
   * - OUT1 at the sampling instant (filter and the fixed sampling phase)
     - -0.68%
     - 0.63%
   * - OUT held on the buffer (hold capacitor and buffer)
     - -0.26%
     - 0.70%
   * - ADC word (the bench's ADC switch)
     - -0.58%
     - 0.84%

The gain-1 stage holds the largest share. Attempt 6 finds its cause.
