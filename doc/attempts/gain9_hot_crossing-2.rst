Gain-9 pair headroom at ff_hot_low, attempt 2
=============================================

What was changed
----------------

The mirror and M6 were made three times wider in all three stages together, and in a second run the gain-9 pair was changed to a standard-threshold pfet_01v8.

Figures
-------

With all three stages changed FIRST fell to 0.56 V and MIRROR to 0.52 V, but the crossovers at tt became 13.0, 13.9 and 14.4 MHz and pkratio gave 7.8% at tt against 2%. With the standard-threshold pair the gain-9 crossover was 11.5 MHz at ss_cold and 21.0 MHz at ff_cold against 12.7 to 18.4 MHz for the other stages, and pkratio gave 9.0% at ss_cold (pkratio and gain_loop through signoff sim, schematic).

Analysis
--------

Both variants would need every compensation and padding trim of the three stages redone, and the second puts a different threshold flavour, with its own process spread, in one stage only.
