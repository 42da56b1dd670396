Pk-1/Pk spread with mismatch, attempt 3
=======================================

The nodes inside each resistor chain moved from the bus onto metal3 lanes within the array (4 to 6 fF a node instead of 9 to 16 fF), the padding was retrimmed to the new summing-node wiring (CP5_9 5.6 um, CQ_3 4.25 um, CQ_1 5.2 um) and the part units set to CCX_3 4.2 um and CCX_1 3.0 um. Pkratio on the extracted core gave 1.25% at tt (1.55% worst of 10 mismatch samples), 1.06% at ss_hot (1.30%), 1.22% at ss_cold (1.66%) and 1.42% at ff_cold (2.94%, three samples above 2%).
The onset of range 1 still trails at ff_cold. Its input is nine 2.5 kohm units in series, whose eight inner nodes carry about 46 fF of wiring in all, while gain 9 has a single input unit and gain 3 three. That wiring neither scales with the process corners nor has a counterpart in the other ranges, so a compensation trim that matches the ranges at tt leaves them apart at ff_cold. A gain-1 input chain drawn as adjacent units, or wiring of the same kind added to the other two inputs, is the next step.
