ENC, attempt 3
==============

The range-9 stage's share was cut by doubling each stage's tail current, widening the input pair (W 100, L 0.6) and lengthening the second-stage load, with the compensation and padding retrimmed. Its noise at OUT9 fell from 0.64 to 0.41 mV at ss_hot, and the enc bench (schematic, with the output buffer of that day) gave 3503 e at tt, 4158 e at ss_hot, 3629 e at ss_cold and 3205 e at ff_cold. The summing-node padding then no longer tracked process, and two of the 40 pkratio mismatch samples reached 2.03% against the 2% row, so the stages were left as they were. With the preamp, servo and bias at 0.73 mV and the stage's own resistors at 0.26 mV, ss_hot needs the buffer's noise back near 0.36 mV or a quieter preamp and servo as well.
