Range delays set by the current limit and the gain-9 pair
=========================================================

The pkratio bench used to load the gain core with one MIM replica a filter and nothing on V_X3, while the channel's top level puts 66 pF on V_X3, its wire estimates and the back end's own cells on the same nets.
Loaded as the top level loads it, the bench gave 1.20% at ff_cold, 2.22% in one of its ten ff_cold mismatch samples and 2.47% at ff, 85 C, 1.89 V with R and C low (ff_hot_high of tools/crossings.toml), against 2%, on the extracted core.
The 66 pF holds V_X3 against the gate charge of the gain-3 and gain-1 pairs, which had slowed those two ranges in the old deck, so ranges 3 and 1 came 0.15 and 0.21 ns ahead of range 9 at ff_cold, and the trims set in the old deck no longer matched.
The bench now carries those loads.

Current limit
-------------

A device mismatch study on copies of the extracted netlist at ff_cold (a gate source of one sigma of threshold mismatch on each device group of the gain-9 stage) moved the gain-3 delay against range 9 by 3 to 15 ps for the pair, mirror, second-stage device, output load and tail, by 2 ps for all resistor mismatch together, but by 39 ps for the limit replica diode MLR (1.7 mV) and 23 ps for the replica source MLB (2.6 mV).
The series limit ML sat 34 mV above VSS at the 0.65 mA load current, because its 40 uA replica set the limit near 1.35 mA at tt, so its drop degenerated the second stage and the small replica devices set the stage delay.
Raising the limit gate by 40 mV in all three stages took the worst sample from 2.22 to 1.01% and the delay shift for 1.7 mV on the limit from 33 to 4 ps.
The replica MLB is now 20 um (80 uA), which takes the drop to 17 mV at ff_cold and 18 mV at tt, and the limit to 2.7 mA at tt (the saturation current of ML at its gate voltage, scratch DC run).

Gain-9 pair when fast and hot
-----------------------------

With the limit fixed, range 9 still trailed by 0.36 ns at the half height of the rise with fast transistors at 85 C, and ten mismatch samples at ff_hot_high reached 2.41%.
That is the gain-9 pair with 0.06 V above V_DSAT (design failure note "Gain-9 input pair near triode when fast and hot"). Equal first-stage node capacitance in the three stages left the corner difference as it was.
With the bulk of all three pairs on VDD the pair has 0.19 V there and the crossovers rise about 8%, so the compensation units went from 11.0 to 11.4 um and the part units were retrimmed. That alone put the gain-3 and gain-1 tails 0.019 V inside triode at ss, 85 C, 1.71 V with R and C low, and pkratio there read 2.51%. The tails and their reference are now 1 um long instead of 2 um, which gives them 0.054 V there and at least 0.15 V at the sign-off corners.

Wells on the supply
-------------------

With the pairs' bulk tied to VDD itself, the CI sign-off run gave an aggressor error of 5501 to 5867 e against 3781 to 4031 e before, and the preamp_supply bench put OUT9/VDD at 37 MHz at 0.059 against 0.015 at tt: each pair's drain and source junctions now coupled the supply ripple straight into the first stage.
The wells now sit on PAIR_BULK, VDD through a 37 kohm res_high_po with 10 pF of MIM to VSS (about 0.36 us), which takes OUT9/VDD to 0.010 at tt.
The PAIR_BULK trunk also took the place of the 18 to 42 fF that each filter output had to PBIAS, the gate net of every second-stage load, so that coupling no longer reaches the other stages; range 1 then led range 9 by 85 to 105 ps, and CCX_1 went from 7.3 to 7.9 um.

The attempts are recorded as Pk-1/Pk spread with mismatch, attempts 5 to 8. The figures of the design as it stands are in the last of them.
