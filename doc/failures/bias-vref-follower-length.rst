VREF follower length
====================

The VREF follower MF was lengthened from 0.15 to 0.5 um (W 400 um) so that its drain conductance keeps the supply square off VREF. An AC run of the bias cell (scratch deck, schematic) gave |VREF/VDD| at 37 MHz of -40 dB at tt against -26 dB before, but the settle bench at ss, 85 C and 1.71 V with low resistors and capacitors (crossing corner, schematic) read hold_gain = -0.241 % against -0.222 % with the old follower.

The longer follower has less transconductance, so VREF recovers more slowly from the charge that the hold capacitors draw at the sampling instant, and the residue follows the sampled level. A wider follower (W 800 um at 0.5 um) restored the transconductance but its gate-drain capacitance brought the supply back onto the OTA output (-33 dB at ff_cold).

MF is now 400 um at 0.35 um. It gives -36 dB at 37 MHz at ff_cold and at the hot low-supply crossing, and hold_gain = -0.228 % at that crossing.
