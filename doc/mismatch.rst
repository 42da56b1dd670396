Channel with mismatch
=====================

Each RANGE code has its own pedestal, because the untrimmed baseline of each range carries its own stage and servo offsets. A channel run with device mismatch shows how far the pedestals move apart and what the per-range pedestals recover.

The channel bench was run with mismatch at tt from a scratch configuration that holds the channel bench and one row with samples = 2, since signoff takes two samples or more (signoff sim with --samples 2 and -j 1, schematic). The samples use the fixed seeds 1 and 2. The table gives the pedestals and charge figures of both samples next to the channel run without mismatch, and the charge error that a single range-9 pedestal applied to every range would give.

.. list-table::
   :header-rows: 1

   * - Figure
     - No mismatch
     - Seed 1
     - Seed 2
   * - pedestal, RANGE 0 (gain 9)
     - 1158.6 mV
     - 1217.9 mV
     - 1142.6 mV
   * - pedestal, RANGE 1 (gain 3)
     - 1152.6 mV
     - 1153.2 mV
     - 1161.2 mV
   * - pedestal, RANGE 2 (gain 1)
     - 1164.7 mV
     - 1148.4 mV
     - 1157.8 mV
   * - 0.15, 0.8, 3.0, 0.35, 2.0 pC read as
     - 0.154, 0.835, 2.896, 0.356, 2.026 pC
     - 0.153, 0.832, 2.902, 0.350, 2.034 pC
     - 0.154, 0.836, 2.876, 0.358, 2.016 pC
   * - charge_error_pct, per-range pedestals
     - 4.42
     - 3.98
     - 4.45
   * - charge_error_pct, range-9 pedestal for every range
     - 5.80
     - 20.99
     - 6.97
   * - range_errors
     - 0
     - 0
     - 0
   * - power_mw
     - 19.69
     - 19.11
     - 20.39

Mismatch moves the range-9 pedestal by +59 mV with seed 1 and by -16 mV with seed 2, while the range-3 and range-1 pedestals move by less than 17 mV. With the per-range pedestals the charge error stays within half a percent of the run without mismatch, and every automatic sample keeps its range and value. A single pedestal taken from range 9 would read the 2 pC charge 21% high with seed 1.
