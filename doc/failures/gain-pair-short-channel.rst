Short input pair lost loop gain
===============================

Shortening the input pair to L = 0.5 um for transconductance raised its output conductance six to eight times.
In a scratch gain_loop run at tt the gain-9 DC loop gain fell from 37.2 dB to 30.9 dB, from the schematic.
The gain-9 pulse then fell later than gains 3 and 1, by up to 1.7 ns at ss_hot where the loop gain was lowest, and no single trim of the gain-9 compensation held the pkratio spread under 1% at all four corners.

Lengthening the second-stage load to L = 1 um (W = 500 um to keep about 0.65 mA) and the pair to L = 0.6 um brought the gain-9 DC loop gain back to 35.6 dB at tt and 33.4 dB at ss_hot in the gain_loop runs noise9_gain_loop, from the schematic.
