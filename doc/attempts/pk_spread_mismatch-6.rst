Pk-1/Pk spread with mismatch, attempt 6
=======================================

What was changed
----------------

On top of attempt 5, the bulk of all three input pairs went from TAIL to VDD, the compensation units from 11.0 to 11.4 um so that the crossovers, which the body effect raised by about 8%, return to 15 MHz, and the part units to CCX_9 10.6 um, CCX_3 2.8 um and CCX_1 7.3 um.
Before it, equal first-stage node capacitance in the three stages (0.85 pF on the gain-3 and 1.37 pF on the gain-1 second-stage gate, ideal capacitors in copies of the extracted netlist) was tried and dropped: it left the difference between ff_hot_high and ff_cold in the gain-3 delay at 267 ps against 270 ps.

Figures
-------

pkratio on the extracted core gave 0.12, 0.27, 0.53 and 0.25% at tt, ss_hot, ss_cold and ff_cold, and 0.82, 0.80 and 0.35% at ff_hot_high, ff_hot_low and ff_cold_rc_high, but 2.51% at ss_hot_rc_low (ss, 85 C, 1.71 V, R and C low) against 0.57% before (run pk3).
An operating point of the stage schematics there shows the gain-3 and gain-1 tails 0.019 V inside triode and the gain-9 tail at 0.076 V above V_DSAT.

Analysis
--------

The body effect that gives the gain-9 pair its margin lifts every tail node by about 0.2 V, which the 2 um tails could not give at 1.71 V and 85 C with the bias currents of low resistors.
