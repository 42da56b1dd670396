Supply aggressor, attempt 3
===========================

The references and the back end were cut at the paths that a split-supply run showed (see the supply rejection note):

- the ladder and VREF now hang on a bandgap current instead of VDD, and the VREF follower has a cascode with its gate filtered to VSS;
- the wells of the track-and-hold switches sit on a filtered node;
- the output source gate of the buffer has 14 pF to VDD instead of 1.8 pF.

The single-channel aggressor bench, run at reltol = 1e-4 from a scratch copy at tt (schematic), read 6838 e against 3000 e. The same bench without any square on the supply read 1734 e, from the settling of the filtered references after start-up, so the bench itself could not show a pass. The words still beat at 3 MHz by up to 1.5 mV.
