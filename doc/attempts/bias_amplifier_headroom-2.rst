Bias amplifier headroom, attempt 2
==================================

What was changed
----------------

The single stage of attempt 1 gained a second stage whose device is two fingers of the mirror device, which removes the built-in offset, compensated by a 5.4 pF Miller capacitor in series with two ladder units and one MIM unit from its output to VDD. The VREF amplifier got a pair five times wider and a tail reference of its own.

Figures
-------

Every device of both amplifiers kept at least 0.108 V above V_DSAT at tt, ss_hot, ss_cold, ff_cold and the three crossings, against 0.005 to 0.055 V and triode tails before, and the bandgap loop had 71 to 72 deg. V_X1 read 0.7516 V at tt and 0.7518 V at ss_cold, against 0.7534 and 0.7590 V, because the earlier amplifier's offset had been part of the taps. At 37 MHz the bandgap output carried 0.975 of the VDD ripple instead of 0.993, the model bench gave supply_error_e 632.7 e at tt against 629.3 e, and the aggressor bench gave 4256 e at tt against 3911 e with the earlier amplifiers (scratch AC and operating-point decks, schematic; aggressor through signoff sim, extracted gain core).

Analysis
--------

The Miller path and the second stage pull the bandgap output towards VSS at the aggressor's frequency, and one unit of capacitance to VDD was too small to hold it there.
