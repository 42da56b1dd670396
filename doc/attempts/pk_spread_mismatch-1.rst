Pk-1/Pk spread with mismatch, attempt 1
=======================================

The first drawn gain core shared one interleaved resistor array and one interleaved compensation and padding column among the three stages, with every net on metal4 trunks above the block, and the core_shape bench gave 7.3% at tt on the extracted core. Redrawn as one slice a stage, with the padding cut by the extracted summing-node wiring (CP5_9 5.3 um, CQ_3 4.0 um, CQ_1 4.55 um), core_shape gave 0.85% at tt, but pkratio (extracted, nominal, tt) gave 2.15%, with gain 3 leading by about 1% and gain 1 trailing. No mismatch run was made on these layouts.
