Gain stage open-loop gain collapsed
===================================

The first scratch loop run of the gain stages showed a loop gain of only 5 to 19 dB at 100 kHz, and the first stage had a gain of 0.3.
The node between the nulling resistor and the compensation capacitors was named NULL, which ngspice reads as ground, so the nulling resistor loaded the first-stage output with a few hundred ohms.
The node was renamed COMP, after which the tt loop run gave 34 to 39 dB at 100 kHz and the expected crossover.
