Hold gain with a fixed VREF
===========================

With VREF taken from the bandgap ladder, the settle bench at ff_cold (schematic) gave hold_gain = -0.227 % against the -0.2 % limit. At 1.89 V the ratiometric VREF had been 0.7875 V, and the fixed one put it at 0.75 V.

Scratch copies of the settle bench at ff_cold, each with one change taken back, found the cause in the bias cell:

.. list-table::
   :header-rows: 1

   * - Change taken back
     - hold_gain at ff_cold
   * - none
     - -0.227 %
   * - wider buffer tail
     - -0.229 %
   * - switch drivers on a filtered rail
     - -0.220 %
   * - switch wells on a filtered node
     - -0.233 %
   * - VREF follower cascode
     - -0.218 %
   * - whole bias cell as before
     - -0.197 %

A lower common mode at the buffer input leaves its first stage less drain voltage at 1.89 V, so the loop gain and the hold gain fall. The VREF follower cascode and the filtered driver rail each cost another 0.007 to 0.01 %.

VREF now comes from a ratiometric divider of ladder units, 10 of 24, with a 10 us filter, and the follower has no cascode. VREF cancels from OUT except for its movement between the sampling instant and the buffer's filtered copy, so the pedestals still do not follow VDD. The drivers stay on VDD. The settle bench then gave hold_gain = -0.184 % at ff_cold (schematic).
