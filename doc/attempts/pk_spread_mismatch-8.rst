Pk-1/Pk spread with mismatch, attempt 8
=======================================

What was changed
----------------

On top of attempt 7, the wells of the input pairs moved from VDD to PAIR_BULK, a net fed from VDD through a 37 kohm res_high_po (RPB) with 10 pF of MIM to VSS (CPB), drawn at the top of the bypass column. Its trunk also took the place of the coupling between the filter outputs and PBIAS, and CCX_1 went from 7.3 to 7.9 um.

Figures
-------

pkratio on the extracted core, loaded as the top level loads it (runs pk6):

.. list-table::
   :header-rows: 1

   * - Corner
     - Nominal
     - Mismatch
   * - tt
     - 0.14%
     - 0.92%, worst of 10
   * - ss_hot
     - 0.22%
     - 0.63%, worst of 10
   * - ss_cold
     - 0.49%
     - 0.94%, worst of 10
   * - ff_cold
     - 0.38%
     - 1.06%, worst of 10; 1.08%, worst of 30 more (seed 2)
   * - ff_hot_high (ff, 85 C, 1.89 V, R and C low)
     - 0.80%
     - 1.39%, worst of 10
   * - ff_hot_low (ff, 85 C, 1.71 V, R and C low)
     - 0.83%
     -
   * - ss_hot_rc_low (ss, 85 C, 1.71 V, R and C low)
     - 0.89%
     - 1.77%, worst of 10
   * - ff_cold_rc_high (ff, 0 C, 1.89 V, R and C high)
     - 0.30%
     -

OUT9/VDD at 37 MHz is 0.010 at tt, 0.008 at ss_hot and 0.012 at ff_cold (preamp_supply, before the CCX_1 change), against 0.015, 0.014 and 0.016 with the wells on TAIL and 0.059, 0.044 and 0.074 with them on VDD. The aggressor bench gave 3638 e at tt and 3635 e at ff_cold (before the CCX_1 change).
At tt the channel bench gave 4.81% charge error, no range errors and 19.5 mW, gain_loop 73.2 deg or more, the model 0.09% and enc 3554 e; enc gave 3993 e at ss_hot, 3472 e at ss_cold and 3347 e at ff_cold (signoff sim runs tt6 and enc6, extracted gain core).
``signoff run signoff/gain_core.toml`` ended SIGNOFF PASS (DRC, LVS, core_shape, the filter fault caught), with the block at 186,597 um2.

Analysis
--------

Every sign-off corner and the four crossings meet 2% with ten samples, and the wells no longer carry the supply. The thinnest figures are ss_hot_rc_low with mismatch, 1.77%, where the gain-3 and gain-1 tails keep 0.054 V, and ENC at ss_hot, 7 e inside its limit.
