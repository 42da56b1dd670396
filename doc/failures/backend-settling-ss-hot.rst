Settling at ss_hot after the reset change
=========================================

With the summing node pinned to VREF in reset, the first version ran its output source at 1.07 mA with a 0.8 pF Miller capacitor. The settle bench at ss_hot (schematic) gave error_pct = 0.21, because a 0.75 V step up was slew-limited for about 5 ns and the loop crossed over at only 56 MHz.

The output source went back to 1.6 mA (its diode at 1/8 of the output source) and the Miller capacitor to 18 um square. The same bench then gave 0.075 at ss_hot, and the buffer loop kept at least 63 deg at every corner.
