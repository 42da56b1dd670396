Servo follower mirror headroom
==============================

The first slew follower used a 5 um wide low-threshold NMOS mirror (L 4 um) under its PMOS pair.
At ff, 85 C and 1.71 V with low resistors (ff_hot_low) the pair's source sits only 0.33 V above
BASE, and the mirror diode's 0.48 V left MF2 0.091 V above V_DSAT against the 0.1 V rule
(operating point of the baseline_train circuit, schematic). The pair's drains also sat 0.045 V
apart at tt, which gave the follower a 0.7 mV offset and lowered OUT9 by 7 mV.
The mirror is now 10 um wide, which lowers FX by 50 mV, so MF2 keeps 0.14 V there, and the
follower's offset is below 0.2 mV at the four sign-off corners and the crossings. The follower's gain
(42 to 64) and loop margin (75 to 82 deg, scratch AC run of the follower alone) hardly moved.
