Gain 9 lagged the other ranges
==============================

Once the stages shared their bias, the Pk-1/Pk ratio of range 9 still sat 1.5 to 2.6% below ranges 3 and 1 at every sampling phase, in scratch runs of the pkratio deck at tt from the schematic.
An AC run from PRE to the filter outputs showed the gain-9 path 0.7 ns slower at 2 MHz and its bandwidth 5% lower, although the three loops crossed within 2.5% of each other.
The offset was the same at a tenth of the charge, so it is a linear difference of the gain-9 loop and not the clamp.
Its cause was not proven. In a scratch gain_loop run, a second-stage device three times wider moved the gain-9 crossover 9% down against gains 3 and 1, which points at the first-stage output capacitance, whose share of the compensation is largest where Cc is smallest.

The summing-node padding of gains 3 and 1 was resized with the input-pair capacitance included, which brought ranges 3 and 1 to within 0.3% of each other.
Gain 9 was then matched by its compensation capacitor, one unit plus a 9.8 um part unit, with six padding units.
Its loop now crosses 4 to 8% above the others across the four corners in the gain_loop run shape_final, and the pkratio run shape_final gave 0.53% (tt), 0.50% (ss_hot), 0.95% (ss_cold) and 0.35% (ff_cold), all from the schematic.
