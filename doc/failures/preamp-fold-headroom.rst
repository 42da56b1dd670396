Preamp fold source at the edge of triode
========================================

With the mirror mended, ss_hot still gave a deviation of -1.96% for 4 pC against 1 pC (preamp_lin
bench, schematic, scratch netlist). At 4 pC the fold cascode MPC carried 1.5 mA instead of 0.37 mA,
its source-gate voltage rose, and FOLD rose 0.25 V. The 4.2 mA source MP0 then had 0.17 V across it
at 1.71 V and went into triode, losing about 0.8 mA of the current that should have reached the
mirror (scratch transient at ss_hot).

MPC is now 480 um wide instead of 120 um, so FOLD sits lower and moves less. The deviation fell to
0.006% at ss_hot and 0.0004% at tt (preamp_lin bench, schematic, scratch netlist, with the Miller
capacitors of that day).
