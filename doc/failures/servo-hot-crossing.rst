Servo amplifier output at the fast hot crossing
===============================================

At the crossing of ff, 85 C and 1.71 V with low resistors, the servo's low-threshold PMOS source MPS
needed so little gate drive that the amplifier output GS sat within 0.06 V of the mirror side. The
mirror cascode MQA was in triode (V_DS - V_DSAT = -0.12 V), the amplifier lost its gain, and OUT9
moved 6.17 mV as the leakage went from 10 nA to 10 uA, against the 5 mV row (baseline bench at
ff_hot_low, schematic). The first preamp gave 5.44 mV at the same crossing, because the servo's DC
circuit was the same.

MPS is now 10 um wide instead of 40 um, so it needs more gate drive and GS sits lower. MQA keeps
0.03 V above saturation at that crossing and the baseline moves 0.62 mV (same bench). At the sign-off
corners the baseline moves 0.15 to 0.18 mV and the servo loop keeps 77 to 78 deg (baseline and
servo_loop benches, schematic).
