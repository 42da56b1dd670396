Pk-1/Pk spread grew with the follower clamp
===========================================

With the follower clamp and the series limit, the pkratio runs gave a spread of 2.43% (tt), 1.94% (ss_hot), 4.04% (ss_cold) and 5.74% (ff_cold) from the schematic, against 1.65 to 2.11% for the previous clamp.
The crossovers are equal within 2% at every corner in the gain_loop runs, so the likely cause is the follower's subthreshold current on the gain-9 and gain-3 outputs near the pulse peak, which the gain-1 stage (follower gate at VSS) does not have. At ff_cold the knee also sits highest (0.32 V at the transition point against 0.23 to 0.27 V at the other corners).
Adding summing-node trim capacitors in either direction made the tt spread worse (4.5% and 7.7%).
This is not fixed.
