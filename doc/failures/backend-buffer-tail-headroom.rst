Output buffer tail headroom
===========================

After the switch change, an operating point of the buffer loop at ss_cold on the schematic showed the tail device with 0.24 V across it and a saturation voltage of 0.24 V, so it was at the edge of triode.

The PMOS bias diode ran at a high current density, and the input pair needed a gate-source voltage of 0.63 V plus 88 mV of degeneration.

The bias diode and the tail were doubled in width at the same ratio, the output source with them, and the input pair was widened to 80 um. The tail margin at ss_cold is now 0.12 V.
