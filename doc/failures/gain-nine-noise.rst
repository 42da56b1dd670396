Range-9 stage noise above its share of the ENC
==============================================

The enc runs noise9_before_enc gave 3833 e at tt, 4370 e at ss_hot, 3748 e at ss_cold and 3582 e at ff_cold, from the schematic, so the limit of 4000 e was missed at ss_hot.
A scratch .noise breakdown of the same deck at ss_hot put 0.64 mV rms of the 0.97 mV at OUT9 in the range-9 stage.
Its largest sources were the first-stage mirror devices M4_9 and M3_9 (0.36 and 0.35 mV), the input resistor RI0_9 (0.23 mV) and the input pair M1_9 and M2_9 (0.21 mV each).

The mirror dominates because its noise is referred to the input by the square of the pair transconductance.
At ss_hot the pair (W = 40 um, L = 1 um, 79 uA per side) runs in strong inversion with gm = 0.51 mS, below the 0.67 mS of the mirror.
The mirror cannot be made quieter for its current without raising its gate voltage, and the gain-9 pair has only about 0.2 V above saturation at ss_hot, so the pair transconductance is the lever.

A candidate that doubles the tail current (ratio 8 to the tail reference), widens the pair to W = 100 um with L = 0.6 um, doubles the mirror width to keep its current density, lengthens the second-stage load to L = 1 um (W = 500 um), scales the compensation units to 18 um and retrims the padding and part units lowered the stage to 0.41 mV at OUT9 in scratch runs.
With it the runs noise9_enc gave 3503 e (tt), 4158 e (ss_hot), 3629 e (ss_cold) and 3205 e (ff_cold), and gain_loop, baseline and the nominal pkratio stayed met, all from the schematic.
The pkratio mismatch rows missed at two samples (2.03% at ff_cold sample 4, 2.03% at ss_cold sample 9), so the candidate was not kept and the stages are unchanged.

Note that the ss_hot figure of the candidate includes the output buffer noise of the current tree, about 0.5 mV at ss_hot against 0.36 mV in the earlier runs.
With that buffer the unchanged stages give 4584 e at ss_hot (run noise9_now_enc_ss_hot, from the schematic), and the range-9 stage alone can no longer bring the row under 4000 e.
This is not fixed.
