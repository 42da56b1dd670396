Output buffer input pair
========================

The first out_buffer used a low-threshold NMOS input pair at the 0.75 V common mode. In a loop-gain run at tt on the schematic (hand-run deck, Tian probe), the tail node sat at 67 mV, so the tail device was in triode and the loop gain was only 38 dB at 100 kHz with a 45 MHz crossover.

The cause is the nfet_01v8_lvt gate-source voltage, about 0.6 V at 100 uA, which leaves almost nothing for the tail below a 0.75 V gate.

The pair was changed to pfet_01v8_lvt devices with their wells tied to their sources, an NMOS mirror load and an NMOS common-source output stage. The same run then gave 51 dB, a 100 MHz crossover and a tail drop of 0.55 V.
