Headroom at ss_cold
===================

Each block's shortest bench, or an operating point of its bench deck, was run once at ss_cold (ss, 1.71 V, 0 C) on the schematic after its last change. The margin is V_DS - V_DSAT of each input pair, tail, current source and switch, or the gate drive of a switch against its threshold. The rule is at least 0.1 V.

Front end
---------

.. list-table::
   :header-rows: 1

   * - Device
     - Margin
     - Note
   * - preamp input M1
     - 0.42 V
     -
   * - preamp input cascode MNK
     - 0.64 V
     -
   * - preamp fold source MP0
     - 0.19 V
     -
   * - preamp fold cascode MPC
     - 0.22 V
     -
   * - preamp cascode diode MPK
     - 0.15 V
     -
   * - preamp mirror MNY, bias MPT
     - 0.57 V, 0.59 V
     -
   * - preamp output MNO at the baseline
     - 0.20 V
     -
   * - preamp output source MPO
     - 1.16 V at the baseline
     - about 0.36 V with PRE 0.8 V above the baseline
   * - servo pair MA, MB
     - 0.56 V
     -
   * - servo sinks MKA, MKB
     - 0.17 V
     -
   * - servo cascode MCB
     - 0.21 V
     -
   * - servo mirror MMA, MMB
     - 0.11 V
     -
   * - servo source MPS
     - 0.74 V
     - 0.42 V across its degeneration at 10 uA of leakage

Gain core
---------

.. list-table::
   :header-rows: 1

   * - Device
     - Gain 9
     - Gain 3
     - Gain 1
   * - input pair, mirror side and output side
     - 0.38 V, 0.35 V
     - 0.49 V, 0.46 V
     - 0.49 V, 0.46 V
   * - tail
     - 0.30 V
     - 0.19 V
     - 0.19 V
   * - mirror, second stage, output load
     - at least 0.51 V, 0.96 V, 0.41 V
     - the same
     - the same

The series current limit of each second stage works in triode by design. At the crossing of ff, 85 C and 1.71 V, the gain-9 pair has only about 0.06 V, which is listed in signoff/pending.

Bias
----

Operating point of the bias cell in a scratch deck with the buffer_loop circuit at ss_cold (schematic).

.. list-table::
   :header-rows: 1

   * - Device
     - Margin
     - Note
   * - bandgap branch and ladder sources MG1, MG2, MG3
     - 0.65 V, 0.65 V, 0.70 V
     -
   * - bandgap amplifier pair MGP1, MGP2
     - 0.041 V, 0.044 V
     - fails the rule; listed as pending
   * - bandgap amplifier tail MGT
     - 0.055 V
     - fails the rule; listed as pending
   * - bandgap amplifier load MGN2
     - 1.11 V
     -
   * - VREF amplifier tail MNT
     - 0.005 V
     - fails the rule, unchanged from the first bias cell; listed as pending
   * - VREF amplifier load MA4, follower MF, sink MNS
     - 0.18 V, 0.93 V, 0.55 V
     -

Both amplifiers sense about 0.75 to 0.81 V with low-threshold NMOS pairs, which leaves their tails near 0.2 V at 0 C. V_X1 stays at 0.752 V there.

Back end
--------

.. list-table::
   :header-rows: 1

   * - Device
     - Margin
     - Note
   * - buffer input pair M1, M2
     - 0.45 V
     -
   * - buffer tail MB3
     - 0.11 V
     - three times wider than before, with its reference diode, so its saturation voltage fell from 0.24 to 0.11 V
   * - buffer mirror M4, output M5, output source MB4
     - 0.68 V, 0.58 V, 0.76 V
     -
   * - reference and summing switches (NMOS only) at 0.75 V
     - gate drive 0.20 V, 285 ohm
     -
   * - input and buffer transmission gates at 0.75 V
     - 273 ohm
     -
   * - reset switch from SUM to VREF
     - gate drive 0.19 V, with a PMOS half
     -
   * - reset switch from the first stage to BUF near 0.83 V
     - gate drive 0.11 V, with a PMOS half
     -

The buffer and switch figures come from the same scratch deck at ss_cold (schematic). The switch resistances and the reset switch gate drives were not measured again, because those devices did not change.

Crossing corners
----------------

The startup, buffer_loop and settle benches and the operating-point deck of the bias cell and buffer were run once at the crossing corners of tools/crossings.toml (schematic). The rows that miss there and every margin below 0.1 V are:

.. list-table::
   :header-rows: 1

   * - Corner
     - Missed row or margin
     - Figure
   * - ff_hot_low (ff, 1.71 V, 85 C, R and C low)
     - hold_gain
     - -0.40 %
   * - ff_hot_low
     - bandgap amplifier tail MGT, VREF amplifier tail MNT
     - -0.089 V, -0.028 V
   * - ss_hot_rc_low (ss, 1.71 V, 85 C, R and C low)
     - hold_gain (settle without the KLU solver)
     - -0.22 %
   * - ss_hot_rc_low
     - bandgap amplifier tail MGT, VREF amplifier tail MNT
     - -0.16 V, -0.11 V
   * - ff_cold_rc_high (ff, 1.89 V, 0 C, R and C high)
     - none of the rows
     -

Both amplifier tails fall into triode at 85 C, but V_X1 stays at 0.753 V (ff_hot_low) and 0.755 V (ss_hot_rc_low). bias_startup, buffer_stability and settling hold at all three crossings. With the KLU solver the settle bench stopped at ss_hot_rc_low with a time step too small on the bandgap pnp, so the settle deck uses the default solver.

The comparators' input pairs were not extracted at ss_cold. The comparator decides within 0.6 to 0.7 ns for 1 to 3 mV at ss_cold in a hand-run deck of its own.
