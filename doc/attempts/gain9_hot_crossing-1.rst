Gain-9 pair headroom at ff_hot_low, attempt 1
=============================================

What was changed
----------------

The gain-9 stage's first-stage mirror was made three times wider, and in a second run its second-stage device M6 was made three times wider, in gain 9 only, to lower the pair's drains.

Figures
-------

The wider mirror gave 0.18 V above V_DSAT on the mirror side but kept 0.06 V on the output side, because FIRST is held by the second stage. The wider M6 gave 0.13 V on the output side, but gain 9 became slower than gains 3 and 1 (operating point of the front_gain.inc deck at ff_hot_low, and gain_loop, schematic), against the project's 0.1 V rule and the bandwidth matching that pk_spread checks.

Analysis
--------

The pair source sits one low-threshold PMOS V_GS (0.63 V) above V_X9 (0.41 V), while the drains are held near 0.64 V. A change to one stage alone moves its loop against the other two.
