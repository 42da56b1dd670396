ENC, attempt 1
==============

The first front end took the gate of its 4.2 mA fold source straight from a 40 uA diode, bypassed only by 5 pF, so the noise of the diode, its sink and the bias reference reached the fold node about 100 times larger. The enc bench (schematic) gave 73,006 e at tt, with 19.3 mV rms at OUT9, against the 4000 e row.
