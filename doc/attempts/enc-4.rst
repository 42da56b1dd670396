ENC, attempt 4
==============

The servo's integrating capacitor went from 34 to 68 pF, which halves the loop's crossover and the
band in which the servo amplifier's noise reaches PRE, and the preamp's new fold and mirror (for
linearity) were kept at the same input current. The servo source then became narrower (for its
headroom at the fast hot crossing). The enc bench (schematic) gave 3817 e at tt, 4277 e at ss_hot,
3704 e at ss_cold and 3612 e at ff_cold, against 3961, 4517, 3864 and 3704 e before. The servo's
share at OUT9 fell from 0.50 to 0.39 mV at tt. The enc_split bench puts 10.4 of the
16.0 million e^2 that 4000 e allows at ss_hot in the gain-9 stage and the output buffer, and 2.4
million in Rf and the servo's degeneration, whose values follow from the conversion gain and the
leakage range. A 6.3 mA input device gave 3775 e at tt and 4257 e at ss_hot, but it raised the
supply coupling at ff_cold (Preamp output source and the supply), so it was not kept.
