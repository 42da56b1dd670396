Aggressor error left in the back end
====================================

The aggressor bench at tt gave a peak error of 53,401 e before the preamp and gain-core changes and
32,189 e after them, against the 3000 e limit (schematic). The first figure comes from a scratch copy
of the signoff deck with the earlier preamp and gain core. The post step of the bench stops with an
array-length error on both runs, so both figures were computed from the saved ADC words with the
project's measurement function, after the settling words were dropped from every array alike.

A diagnostic copy of the run, with 36 um Miller capacitors in the preamp, saved the inner nodes. OUT9
moved by at most 0.5 mV at the sampling edges, while the ADC words moved by up to 7.1 mV. Over the
27 words the word error follows VDD at the flip, 3 ns after the sampling edge, with a correlation of
0.81, against 0.27 for VDD at the sampling edge or at the ADC read. The error therefore arises in the
track-and-hold and the output buffer. VREF, the reference plate level of the hold capacitors, moves
by 0.75 mV at the sampling edges. Neither cause is mended yet, and the aggressor row stays unmet.
