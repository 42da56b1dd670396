Pk-1/Pk spread with mismatch, attempt 5
=======================================

What was changed
----------------

The pkratio bench now loads the chain as the pumrix top level does: the 66 pF MIM on V_X3, the top level's wire estimates, the track-and-hold with bank A tracking and bank B holding, both comparators with STROBE low and the output buffer in reset with 2 pF on OUT.
On that bench the limit replica of each second stage (MLB) went from 10 to 20 um, 40 to 80 uA, and the gain-1 compensation part unit CCX_1 from 6.0 to 6.7 um.

Figures
-------

Before the change the loaded bench gave 0.76, 0.41, 0.55 and 1.20% at tt, ss_hot, ss_cold and ff_cold, 2.22% at ff_cold sample 4 (two of ten samples above 2%), and 2.47% at ff, 85 C, 1.89 V with R and C low (ff_hot_high of tools/crossings.toml).
After it: 0.16, 0.26, 0.59 and 0.61% nominal, worst of ten samples 0.66, 0.48, 0.84 and 1.26%, and 1.26% worst of 30 further samples at ff_cold (seed 2).
At ff_hot_high it gave 1.92% nominal and 1.58 to 2.41% over ten samples, three above 2%, and 1.77% at ff_hot_low.
All figures are from signoff sim runs of pkratio on the extracted gain core (runs pk_loaded and pk2).

Analysis
--------

The mismatch tail at the cold corners came from the current limit (design failure note "Range delays set by the current limit and the gain-9 pair"). With fast transistors at 85 C range 9 still trails ranges 3 and 1 by 0.36 ns at the half height of the rise, from the gain-9 pair, which the limit does not touch.
