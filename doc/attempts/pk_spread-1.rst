Pk-1/Pk spread, attempt 1
=========================

The first gain core used a clamp NMOS from each summing node to its amplifier output, 34 dB of loop gain at gain 9 and an untuned nulling resistor. The pkratio bench (schematic, nominal) gave a spread of 1.65% at tt, 2.11% at ss_hot, 1.38% at ss_cold and 1.99% at ff_cold, and 2.06 to 5.56% over the 10 mismatch samples at tt, against the 2% row. The clamped stages also had only 42 to 52 deg of phase margin.
