Release readiness
=================

A release needs SIGNOFF PASS from ``signoff run --release`` on both configurations, which allows no open item. The only exception is a specification row that the specification's owner marks out_of_reach in the lock, and that needs three recorded attempts and an analysis of why the limit is out of reach.

Runs
----

``signoff run signoff/gain_core.toml --release`` ended SIGNOFF PASS (DRC, LVS, extraction, the core_shape row at four corners and the filter_unit_left_off fault, gain core as drawn). ``signoff run signoff/pumrix.toml --release``, run once on the design as it stands (a build of the CI clone, about 28 minutes on 8 cores), ended SIGNOFF FAIL: 22 of its 24 rows passed, the three planted faults were caught, and the two rows that failed are inl (0.682% at tt, 0.338% at ss_hot) and aggressor (3470 to 3759 e), the two specification rows below. That run was made before the enc testbench took in the shot noise of the leakage, with which the enc row misses at ss_hot in the CI sign-off run, so enc is open as well. The other items below are open in signoff/pending and are not rows of that configuration.

Specification rows out of reach
-------------------------------

These rows are measured and missed, with at least three recorded attempts and the analysis in their attempt records. They are the candidates for out_of_reach in the lock.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Best figure
     - Attempts
     - Why it is out of reach
   * - inl
     - 0.3%
     - 0.682% at tt and 0.338% at ss_hot at the sign-off phase; 0.663 to 0.827% at the worst of five phases on the gain core before its last change
     - seven (Range-1 INL, attempts 1 to 7)
     - the 4 pC peak of PRE comes 1.8 to 3.8 ns later than the 1 pC peak, and the overdrive that removes the shift takes ENC or preamp_linearity past its limit
   * - aggressor
     - 3000 e
     - 3470 to 3759 e
     - seven (Supply aggressor, attempts 1 to 7)
     - after the buffer's supply cancellation and the filtered driver rail, the switch wells and the rest of the buffer remain, the bottom-plate drivers on the rail cost hold gain, and a bias amplifier with more headroom raised the error

Specification row open
----------------------

ENC misses 4000 e at ss_hot (4070 e) and with fast transistors at 85 C (up to 4192 e) since the enc testbench took in the shot noise of the 1 uA leakage (ENC at range 9, Shot noise of the leakage). Its six recorded attempts were made on the estimate without that shot noise, and no analysis shows the row out of reach, so it blocks a release until it is met.

Specification cell not built as specified
-----------------------------------------

The preamp output is class A, not the source-coupled class-AB output that the specification names (preamp_class_ab, design review case L2). Three class-AB outputs were built and measured (Class-AB preamp output, attempts 1 to 3). It is not a limit, so out_of_reach does not apply, and the owner must decide whether the class-A output stands.

Items that block a release
--------------------------

These items are open without three recorded attempts, or are not limits at all, so they block a release until they are built or closed.

.. list-table::
   :header-rows: 1

   * - Item
     - What it needs
   * - servo_pulse_rate (S3)
     - a slew-limited servo input that also holds pk_spread_mismatch; the follower that was built held the baseline under a pulse train but failed that row at ff_cold, and its review cases S4 to S6 need a leakage-step and a start-up bench
   * - review_preamp_loop (N1)
     - a preamp loop fast enough that the input device's gm does not reach the pulse shape, which is also the route for inl
   * - review_inl_phases (N2)
     - an inl row over several phases of the charge, which costs about 200 CPU minutes in CI at five phases
   * - review_reset_order (N4, B1, B2)
     - the flip and reset timing that removes the overlap, once the range-1 gain is centred on the conversion formula in the gain core
   * - bench_cpu
     - channel, inl, aggressor and bank runs under the plan's CPU caps
   * - gain_tail_crossing, servo_hot_crossing, bias_amplifier_headroom, buffer_cascode_crossing
     - 0.1 V above V_DSAT at the crossing corners; bias_amplifier_headroom has three recorded attempts, the others none
   * - hold_gain_hot_crossing, preamp_lin_crossings, channel_crossings
     - hold_gain, preamp_linearity and channel range errors at the crossing corners, where the specification's sign-off corners meet them

Every other row of the specification is met at every corner it names in the CI sign-off run (README, Results), and the four planted faults are caught.
