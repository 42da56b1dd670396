Pk-1/Pk spread, attempt 2
=========================

The clamp moved out of the loop (a series current limit in each second stage and a follower that holds the output at the 0.30 V knee, with off copies on gain 1), the first-stage pair went to L = 1 um and the compensation unit was resized for 15 MHz at tt. The clamped phase margin rose to 67.5 to 68.3 deg, but the pkratio bench (schematic, nominal) gave 2.43% at tt, 1.94% at ss_hot, 4.04% at ss_cold and 5.74% at ff_cold. The phase margins of the three stages differ (75.7, 71.9 and 68.0 deg at tt), so the loops no longer share one shape, and the crossover moves from 12.3 MHz at ss_hot to 18 MHz at ff_cold.
