Range-1 INL, attempt 3
======================

The preamp's output source became 1 um long (for supply rejection), and the fold source stayed at
4.2 mA with the Miller capacitors at 58 um, which holds the 4 pC PRE peak within -0.17 to +0.37% of
four times the 1 pC peak over the four corners (preamp_lin bench, schematic). The inl bench
(schematic) gave 0.87% at tt (488 s of CPU), 5.36% at ss_hot (569 s), 4.36% at ss_cold (542 s) and
0.37% at ff_cold (639 s), against the 0.3% row. The gain-1 stage compresses 1.4 to 1.7% at 4 pC at
every corner (OUT1 in the preamp_lin bench). At ss_hot and ss_cold the 4 pC sample reads 12% and 10%
below the gain at 3 pC while OUT1 is within 1.4%, so the rest of the error lies in the track-and-hold
and output buffer.
