Supply aggressor, attempt 6
===========================

The output buffer and the VREF follower were changed (schematic cells, simulated with the extracted gain core):

- 75 fF from VDD to the gate of the output stage (CX), so that the output stage sinks the charge that the output source injects into OUT at a supply edge;
- 10 pF from the tail gate to VDD (CPB);
- the first-stage mirror on low-threshold devices of the same size, which gives the input device on the diode side more drain voltage and moved hold_gain at ff_cold from -0.184 to -0.150 % with the old follower;
- the VREF follower at 400 um and 0.35 um instead of 200 um and 0.15 um, which took |VREF/VDD| at 37 MHz from -24 to -28 dB to -36 to -40 dB over the four corners (AC run of the bias cell, scratch deck, schematic).

With the buffer alone in a transient of the buffer_loop circuit (scratch deck, schematic), the peak deviation at the ADC capacitor fell from 1.15 to 0.62 mV at tt, and from between 1.10 and 1.24 mV to between 0.60 and 0.74 mV over the four corners. Three other changes did not help there and were not kept: a smaller output source (480 um at 0.5 um, or 240 um at 0.35 um) raised the peak to 1.26 and 1.42 mV, a first stage on a rail filtered by 470 ohm and 36 pF left most of the slow step, and a 4 pF gate bypass added nothing once CX was in.

.. list-table:: aggressor bench, signoff sim runs, extracted gain core
   :header-rows: 1

   * - Corner
     - error_e (e)
     - Before, CI sign-off run (e)
   * - tt
     - 5707
     - 7375
   * - ss_hot
     - 5699
     - 7735
   * - ss_cold
     - 5452
     - 7340
   * - ff_cold
     - 6008
     - 7813

The row stays unmet. hold_gain is now -0.163 % at ff_cold, -0.133 % at tt, -0.049 % at ss_hot and -0.073 % at ss_cold (settle bench, schematic).
