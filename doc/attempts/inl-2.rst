Range-1 INL, attempt 2
======================

The preamp's mirror (MNZ, MNY) went to four times the width with a quarter of the degeneration, its
fold cascode MPC to 480 um, and its Miller capacitors were sized for two equal closed-loop poles. The
preamp_lin bench then gave a 4 pC peak within 0.54% of four times the 1 pC peak at tt, against 5.6%
before. The inl bench (schematic, tt, 538 s of CPU) gave 0.876% against the 0.3% row, with a fitted
gain of 0.180 V/pC. Its points read 0.193 V/pC at 0.08 pC, 0.186 V/pC from 0.5 to 1.2 pC and 0.180
V/pC at 4 pC. The gain-1 stage took 1.6% of that compression at 4 pC (OUT1 against PRE in the
preamp_lin bench) and the track-and-hold and buffer about 1.4%.
