Gain-9 input pair near triode when fast and hot
===============================================

At the crossing of the fast process with 85 C and 1.71 V, the run shape_cross gave a gain-9 DC loop gain of 26.5 dB against 35 to 39.5 dB at the sign-off corners, and a pkratio spread of 1.76%, from the schematic.
An operating point at the same conditions (ff_hot_low of tools/crossings.toml, schematic) shows both gain-9 pair devices with 0.061 and 0.057 V of margin above their saturation voltage.
The pair source sits one low-threshold PMOS gate-source voltage (0.63 V) above V_X9 (0.41 V), while its drains are held at 0.64 V by the mirror (MIRROR) and by the second-stage gate and the current limit (FIRST, 0.60 V plus 0.04 V).
The pair runs at 0.39 V of overdrive there with a V_DSAT of 0.34 V, so resizing the pair moves V_GS and V_DSAT together and gains almost nothing, and a shorter pair lowers the threshold further (0.19 V at L = 0.5 um).
The margin can only come from a higher pair threshold or lower drains, and every way of getting either that was tried moved the gain-9 loop against the other two.

.. list-table::
   :header-rows: 1

   * - Change (schematic runs)
     - Gain-9 pair margin at ff_hot_low
     - Result
   * - first-stage mirror three times wider, gain 9 only
     - 0.18 V mirror side, 0.06 V output side
     - FIRST is held by the second stage, so one side stays short
   * - second-stage device M6 three times wider, gain 9 only
     - 0.13 V output side
     - gain 9 slower than gains 3 and 1
   * - M6 at L = 0.35 um in all three stages
     - FIRST 14 mV lower
     - too little
   * - mirror and M6 three times wider in all three stages
     - FIRST 0.56 V, MIRROR 0.52 V
     - crossovers 13.0, 13.9 and 14.4 MHz at tt, pkratio 7.8% at tt; every compensation and padding trim would have to be redone
   * - gain-9 pair as a standard-threshold pfet_01v8
     - not measured
     - gain-9 crossover 11.5 MHz at ss_cold and 21.0 MHz at ff_cold against 12.7 to 18.4 MHz, pkratio 9.0% at ss_cold
   * - gain-9 pair bulk on VDD, its compensation part unit retrimmed to 11.2 um
     - 0.18 and 0.17 V
     - pkratio 0.69, 0.68, 1.83 and 1.56% at tt, ss_hot, ss_cold and ff_cold, but with mismatch 2.62% at ss_cold and 2.50% at ff_cold; the body effect moves gain 9 against the others by -3% at ss_cold and +3% at ff_cold
   * - all three pairs' bulk on VDD, gain-9 part unit 10.2 um
     - 0.18 and 0.17 V (gains 3 and 1 0.27 V, their tails 0.13 V at ss_cold)
     - pkratio 0.75, 0.35, 0.66 and 0.66% and at the crossings 1.16, 0.18 and 0.52%; phase margin 68.9 deg or more; crossovers 8% higher (16.3 MHz at tt); but one of the 10 mismatch samples at ff_cold reads 2.72% (the others 1.55% or less)

The pkratio and gain_loop figures are from signoff sim runs of pumrix.toml and tools/crossings.toml, the margins from an operating point of the front_gain.inc deck at each corner, all on the schematic with the estimated wire loads.
Each of these variants either moved the ranges apart or broke pk_spread_mismatch at a sign-off corner.
The mismatch tail of the last one came from the second-stage current limit, not from the bulk (design failure note "Range delays set by the current limit and the gain-9 pair"). With the limit replica doubled, all three pairs now have their bulk on a filtered VDD, with 1 um tails and retrimmed compensation, and the gain-9 pair keeps 0.19 V at ff_hot_low.
