Hold switch resistance
======================

The first transmission gates (nfet_01v8_lvt 4 um, pfet_01v8_lvt 8 um) reached 1.77 kohm at 0.95 V in an operating-point sweep at ss_cold (1.71 V, 0 C) on the schematic. In the input switch that resistance adds 0.9 ns to the hold capacitor branch of the filter, and it differs between ranges because their levels differ.

Both thresholds rise at 0 C and the NMOS carries body effect, so the two devices hand over near mid-supply with little drive left.

The gates were widened to 10 um and 24 um. The same sweep now stays below 0.6 kohm from 0.3 to 1.3 V.
