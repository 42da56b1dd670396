Pk-1/Pk spread with mismatch, attempt 4
=======================================

The nine gain-1 input units were drawn as one block of neighbours in the middle of their array, joined by short metal3 jumpers, which took the wiring on the eight inner nodes of that chain from 4.8 to 8.6 fF down to 2.2 to 2.7 fF.
With the trims of attempt 3 this left the onset of range 1 where it was (core_shape at ff_cold, extracted: 10% crossing at 12.78 ns before and after), and with the padding raised for the lighter summing node (CQ_1 5.65 um) and the part unit set to 4.2 um, pkratio at ff_cold (extracted, nominal) gave 2.56%, with range 1 crossing 10% 0.1 ns after range 9.
The input chain delays range 1 through the poly capacitance of its own units as much as through its wiring (design failure note "Range 1 starting late on the extracted core").

A MIM bridge CB_1 of 2.1 um from PRE to the gain-1 summing node was added to gain_stage1 and drawn in the gain-1 capacitor column.
The trims were then set on copies of the extracted netlist in the pkratio runs at the four corners, and the layout was redrawn with them: CQ_1 5.2 um, CCX_1 6.0 um, CQ_3 5.6 um and CCX_3 2.0 um (gain 9 unchanged).
Every figure below is from signoff sim runs of signoff/pumrix.toml on the extracted core, except gain_loop, which takes the stage schematics, and core_shape, from ``signoff run signoff/gain_core.toml`` (SIGNOFF PASS, DRC 0, LVS match, filter_unit_left_off caught).

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - pk_spread (pkratio, nominal)
     - 0.47%
     - 0.42%
     - 1.06%
     - 0.57%
   * - pk_spread_mismatch (pkratio, worst of 10 samples)
     - 1.17%
     - 0.76%
     - 1.91%
     - 1.66%
   * - core_shape (core_shape)
     - 0.68%
     - 0.81%
     - 1.08%
     - 0.93%
   * - gain_stability (gain_loop, stage schematics)
     - 74.1 deg
     - 74.4 deg
     - 73.4 deg
     - 74.0 deg

The enc bench at ss_hot gives 4490 e, as before. At the crossing corners of tools/crossings.toml, pkratio (extracted, nominal) gives 2.66% at ff_hot_low, 0.57% at ss_hot_rc_low and 0.46% at ff_cold_rc_high.
The ss_cold figure rests on one sample (sample 8, 1.91%, with gain 3 1.03% below gain 9 and gain 1 0.87% above it in the phase whose Pk-1 falls at 45% of the peak), while the other nine stay below 1%.
