Range-1 INL, attempt 1
======================

The first whole channel, forced to range 1, read 0.016, 0.085, 0.206, 0.343, 0.501 and 0.637 V for 0.08, 0.5, 1.2, 2, 3 and 4 pC at one sampling phase, a fitted gain of 0.160 V/pC and an INL of 2.23% of full scale against the 0.3% row (inl bench, tt, schematic, 8 min 54 s of CPU). The slope falls from 0.172 V/pC at 2 pC to 0.159 V/pC at 4 pC, and the same run's channel showed a back-end gain of about 0.93 between the range-1 filter output and OUT, which was the next thing to mend.
