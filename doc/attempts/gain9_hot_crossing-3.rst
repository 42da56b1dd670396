Gain-9 pair headroom at ff_hot_low, attempt 3
=============================================

What was changed
----------------

The gain-9 pair's bulk was tied to VDD, raising its threshold by the body effect, with its compensation part unit retrimmed to 11.2 um. In a second run all three pairs had their bulk on VDD, with the gain-9 part unit at 10.2 um.

Figures
-------

Gain 9 alone: 0.18 and 0.17 V above V_DSAT at ff_hot_low, pkratio 0.69, 0.68, 1.83 and 1.56% at tt, ss_hot, ss_cold and ff_cold, but 2.62% at ss_cold and 2.50% at ff_cold with mismatch against 2%. All three stages: 0.18 and 0.17 V, pkratio 0.75, 0.35, 0.66 and 0.66% and 1.16, 0.18 and 0.52% at the crossings, phase margin 68.9 deg or more, but one of the 10 mismatch samples at ff_cold read 2.72% (pkratio through signoff sim and tools/crossings.toml, operating point of front_gain.inc, schematic).

Analysis
--------

The body effect moves gain 9 against the others by about 3% at the cold corners, which the mismatch run cannot absorb. The remaining route is a higher V_X9 tap, which gives the margin without touching the stages but moves the gain-9 output baseline and belongs to the bias ladder. The failure note Gain-9 input pair near triode when fast and hot gives the detail.
