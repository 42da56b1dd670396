Planted faults
==============

Each planted fault is a patch in tests/faults that the sign-off command applies to a copy of the project, rebuilds and reruns against one row. The row must then miss. The patches are slips that a designer could make, and none of them is a switch in the product.

.. list-table::
   :header-rows: 1

   * - Fault
     - Block
     - Slip
     - Row that catches it
     - Figure with the fault
   * - preamp_feedback_units
     - preamp (schematic)
     - the feedback capacitor CF placed with two MIM units instead of one, so Cf is 7.5 pF
     - conversion_gain (model bench, tt)
     - -38.96% against +-5%
   * - bias_release_gate
     - bias (schematic)
     - the gate of the start-up release device MS2 labelled V_X1 instead of NG
     - bias_startup (startup bench, every corner)
     - 24.1 to 69.4 us against 5 us
   * - filter_unit_left_off
     - gain_core (layout)
     - one of the four range-3 filter units left out of the drawn filter array
     - lvs of the gain core configuration
     - no match (a filter MIM of 1901 um2 in the schematic against 1425.7 um2 in the layout)
   * - range_hold_one
     - range_select (logic)
     - an exceeded range held off for one decision instead of three
     - logic_bench
     - 328 failures against 0

Feedback capacitor units
------------------------

The preamp's feedback capacitor sets the charge gain and, with Rf, the pulse's tail, and the model takes both from the AC run of the front end. With two units in CF the model moves as follows at tt (``signoff sim signoff/pumrix.toml model --corner tt`` on the patched copy and on the clean project, preamp and bias from their schematics, gain core extracted).

.. list-table::
   :header-rows: 1

   * - Model figure, 0.3 pC
     - Clean
     - With the fault
   * - peak_sample_v
     - 0.4882 V
     - 0.2979 V
   * - gain_error_pct
     - 0.45%
     - -38.71%
   * - enc_e
     - 3502 e
     - 4824 e
   * - supply_error_e
     - 382 e
     - 672 e

The transistor run of the same bench moves with it (transistor_gain_error_pct from 0.34% to -38.96%), so model_agreement still holds (0.09% clean, 0.41% with the fault) and cannot catch this slip. The conversion_gain row holds the transistor run's range-9 peak sample to the conversion formula within 5% at tt, which is the corner where the specification bounds the charge error of the whole channel. Note that the preamp's loop does not catch it either, because a larger Cf raises the phase margin (preamp_loop at tt, 71.3 deg clean, 122.3 deg with the fault), and neither does a missing Miller unit, which also raises it (76.2 deg at tt).

The figures in the first table are from the faults sections of the sign-off run of the CI script on a clean clone, for both configurations.
