Supply aggressor, attempt 5
===========================

The VREF cascode, the filtered driver rail and the 14 pF bypass of attempts 3 and 4 each cost hold gain at ff_cold, and together they took hold_gain to -0.227 % against -0.2 %. They were taken out, and VREF went back to a ratiometric divider. The bandgap ladder and the filtered switch wells stay.

The aggressor bench (two channels, reltol = 1e-4, schematic) gives 6567 e at tt, 7106 e at ss_hot, 6605 e at ss_cold and 6838 e at ff_cold against 3000 e, and 5114 e at tt with the three cuts in place. The output buffer remains the largest path, and the three removed cuts would need a buffer with more hold-gain margin at ff_cold before they can come back.
