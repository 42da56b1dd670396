Held-sample gain
================

The whole-channel run at tt on the schematic read its range-1 samples at 0.927 of their distance from about 0.81 V, so the charges came out 1 to 9% low and 13 samples failed the range check. The settle bench could not see this, because it compared OUT only with its own settled value.

A hand-run deck of the back end at tt on the schematic, with the filter levels held for 70 ns before each sample, gave a gain of 0.92 and an output that depended on the previous sample. Three causes added up. The reset shorted the summing node to the buffer output, which still carried the previous sample, and at the end of the 2.3 ns reset the summing node was still 25 to 35% of the way from VREF back to that sample. About 145 fF on the summing node then moved this residue onto the hold capacitor at the flip. The buffer loop gain was only 49 dB, because the low-threshold input pair at 0.35 um had an intrinsic gain near 10, which alone cost 0.36%. The gate of the output source sat behind a 20 kohm and 1.8 pF filter of 36 ns, so the output swing changed the output current through the drain-gate capacitance for the whole hold.

The reset now pins the summing node to VREF through its own switch, and a second switch makes the output stage a diode near mid-rail, so the next step stays short. The input pair is 0.5 um long, the output devices are 0.75 um long, and the output source takes its gate from its own 200 uA diode. The reference and summing switches of the hold capacitors are NMOS only, because both nodes sit at VREF and the PMOS half added injection that changed with the input level. The settle bench now also fits the settled samples against their filter levels, with one offset for each bank because the banks differ by 1 to 2 mV. It gives gain_error_pct = -0.16 at tt and -0.19 at ff_cold (schematic, signoff runs be2_settle_tt and be2_settle_ff_cold), and the hand-run deck gives a gain of 0.9987.
