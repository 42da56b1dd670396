Stage bias mismatch spread the range delays
===========================================

With mismatch, the pkratio run shape_base gave a spread of 2.32 to 5.06% in the ten tt samples from the schematic, against 2.39% without mismatch.
Each stage took its tail current from its own 10 uA port through small mirror devices, so the three input pairs differed in current.
An operating point of the mismatch samples showed gm of the input pairs up to 7% apart, which moves the loop crossover and the stage delay by the same fraction.

The PMOS reference diodes of the three stages were joined (PBIAS), so every stage runs from the mean of the three port currents.
The tails were then given their own shared reference (PTAIL) at L = 2 um with W = 160 um, and the filter resistor was moved to res_high_po_5p73, because the remaining tail and filter-resistor mismatch still left 4 of 40 samples above 2% in the run shape_all (worst 2.38% at ff_cold).
In the run shape_final every one of the 40 samples at tt, ss_hot, ss_cold and ff_cold is at or below 1.38%, from the schematic.
