Bias amplifier headroom, attempt 3
==================================

What was changed
----------------

The two-stage bandgap amplifier of attempt 2 was recompensated with eight MIM units from its output to VDD, eight in the Miller capacitor and four ladder units in series, and the VREF follower's gate capacitor went from five units to seven.

Figures
-------

The bandgap output followed 1.003 to 1.004 of the VDD ripple at 37 MHz, the VREF ripple fell to 0.97 to 1.41% of it (1.10 to 1.62% before), and the loops had 78 to 80 deg (bandgap) and 88 to 89 deg (VREF) at the seven corners, with the headroom of attempt 2. At tt channel_charge was 4.875%, channel_ranges 0 and power 19.31 mW, and the model, start-up and baseline rows held at the four corners. The aggressor bench gave 4187 e at tt against 3911 e (channel, aggressor and model through signoff sim, extracted gain core; loops from a scratch Tian-probe deck, schematic).

Analysis
--------

Below the loop's crossover the Miller path ties the bandgap output to the second stage's input, which is referenced to VSS, so the ladder taps carry 15.8 mV/V of supply ripple at 100 kHz against 0.34 mV/V with the earlier amplifier, whose PMOS load referenced its output to VDD. Larger capacitors only move that band. A row that is already missed would have grown by 7%, so the cell keeps its earlier amplifiers. A second stage referenced to VDD is the route left.
