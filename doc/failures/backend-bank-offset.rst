Bank offset read from a noisy fit
=================================

The settle bench (schematic, tt) fitted the held-sample gain with one offset for each bank and found the banks 1 to 2 mV apart. That is four to eight times the 0.26 mV that 1000 e at range 9 allows, and the ADC gets no bank bit.

No asymmetry between the banks was found in the circuit. A copy of the settle bench that wrote the phases showed the top plates of both banks opening 0.479 ns after the clock edge with the same 186 ps fall, the bottom plates within 30 ps of each other and the flips within 30 ps. Two effects in the bench made up the difference instead:

- At the default tolerance (reltol = 1e-3) ngspice accepts about 0.5 mV of charge error on the floating hold nodes. In the aggressor run without any square on the supply, consecutive words scattered by up to 0.4 mV (schematic, tt), and the same run with reltol = 1e-4 gave words that moved by less than 0.03 mV from one to the next.
- The first sample of each bank after a range change still carries that bank's previous range, by up to 0.3 mV at tt. The settle bench changes range at almost every sample, so its per-bank offsets mixed this history with the level.

The bank bench now holds the three filter outputs at the baseline, lets the comparator inputs step the range from gain 1 to gain 3 to gain 9, and compares the two banks' mean words in each range, leaving out the first word of each bank after a change (the first two words after it). It runs at reltol = 1e-4. It gives bank_offset_mv = 0.015 at tt and 0.042 at ss_hot (bank, schematic), and its row bank_offset holds it to 0.26 mV at every corner.
