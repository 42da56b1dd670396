Clamped gain stages lose phase margin
=====================================

The clamp is an NMOS from the summing node to the amplifier output, gated from a replica whose source sits on a resistor carrying a bias-derived current, so the knee is I times R.
When the clamp conducts the full input current its conductance is several mS, the feedback factor rises from 0.1 (gain 9) and 0.25 (gain 3) to nearly 1, and the loop crossover moves from about 13 MHz to 80 to 120 MHz.
The gain_loop bench gives 42.5 to 52 deg clamped against 76 to 83 deg linear at tt, ss_hot, ss_cold and ff_cold, and the clamped output falls to 0.09 V (gain 9) and 0.18 V (gain 3).
This is not fixed. The clamp path needs its loop gain limited (for example a clamp that removes current from the summing node through its own slower loop), which cannot be done with a series resistor because the knee would then move by hundreds of millivolts.

This note is superseded by "Series limit degenerates the second stage", whose series limit and follower replaced this clamp, and whose clamped loops have no crossover in the gain_loop runs.
