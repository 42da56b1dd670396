Gain stage input pair in triode
===============================

With a standard-threshold NMOS mirror (W = 4 um, L = 0.5 um) the first-stage mirror sat near 0.9 V, while the gain-9 tail sat at 0.9 V, so the input pair had under 0.1 V across it and the tt operating point showed a pair output conductance of 0.17 mS.
The mirror and the second-stage device were changed to nfet_01v8_lvt with four times the width, which brought the mirror to 0.62 V and gave the pair 0.36 V at tt (scratch operating point of the loop deck).
