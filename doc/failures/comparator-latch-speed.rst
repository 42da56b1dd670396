Comparator too slow at ss_cold
==============================

The first comparator used standard-threshold PMOS in the StrongARM cross-coupled pair and a NOR SR latch. In the scratch run at ss_cold (1.71 V, 0 C) with 2 mV overdrive the outputs were still at mid-rail 1.0 ns after the STROBE edge, because the latch PMOS only turned on once the internal nodes passed a 1.05 V threshold and the series PMOS of the NOR added another 0.3 ns.
The cross-coupled pair was changed to low-threshold devices, the input and tail devices were doubled, and the SR latch became a NAND latch behind two inverters. The same run then settled Q within 0.6 to 0.7 ns.
