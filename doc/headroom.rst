Headroom at ss_cold
===================

Each block's shortest bench, or an operating point of its bench deck, was run once at ss_cold (ss, 1.71 V, 0 C) on the schematic after its last change. The margin is V_DS - V_DSAT of each input pair, tail, current source and switch, or the gate drive of a switch against its threshold. The rule is at least 0.1 V.

Front end
---------

The preamp and servo figures are from the operating point of a scratch copy of the enc bench's front end and gain core at ss_cold, on the schematic after the preamp's linearity changes.

.. list-table::
   :header-rows: 1

   * - Device
     - Margin
     - Note
   * - preamp input M1
     - 0.42 V
     -
   * - preamp input cascode MNK
     - 0.53 V
     -
   * - preamp fold source MP0
     - 0.29 V
     -
   * - preamp fold cascode MPC
     - 0.43 V
     -
   * - preamp cascode diode MPK
     - 0.15 V
     -
   * - preamp mirror MNZ, MNY, top source MPT
     - 0.53 V, 0.72 V, 0.62 V
     -
   * - preamp output MNO at the baseline
     - 0.21 V
     -
   * - preamp output source MPO
     - 1.20 V at the baseline
     - about 0.4 V with PRE 0.8 V above the baseline
   * - servo pair MA, MB
     - 0.56 V
     -
   * - servo sinks MKA, MKB
     - 0.17 V
     -
   * - servo cascode MCB
     - 0.25 V
     -
   * - servo mirror MMA, MMB
     - 0.10 V
     -
   * - servo source MPS
     - 0.65 V
     -

At the crossing of ff, 85 C and 1.71 V with low resistors, the servo's mirror cascodes MQA and MQB keep only 0.03 and 0.06 V, below the 0.1 V rule, and this is not yet mended. All preamp devices keep at least 0.15 V there.

Gain core
---------

Operating point of the three stage schematics in the front_gain.inc deck (front end, bias and gain stages with their hold-capacitor loads) through a scratch configuration that includes tools/crossings.toml, at ss_cold. The input pairs have their bulk on the filtered VDD (PAIR_BULK) and the tails are 1 um long. The operating point was taken with the wells on VDD itself, before the filter was added; the filter carries no DC current, so it leaves the wells at VDD.

.. list-table::
   :header-rows: 1

   * - Device
     - Gain 9
     - Gain 3
     - Gain 1
   * - input pair, mirror side and output side
     - 0.49 V, 0.47 V
     - 0.59 V, 0.57 V
     - 0.59 V, 0.57 V
   * - tail
     - 0.25 V
     - 0.15 V
     - 0.15 V

The series current limit of each second stage works in deep triode by design, and the clamp follower is off above its knee.

The same operating point was taken at the other sign-off corners and at the crossing corners of tools/crossings.toml. At tt, ss_hot and ff_cold every pair keeps at least 0.34 V and every tail at least 0.18 V. One crossing falls short.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Below 0.1 V
     - pkratio (extracted gain core, nominal and worst of 10 mismatch samples)
   * - ff_hot_low (ff, 1.71 V, 85 C, R and C low)
     - none (gain-9 pair 0.19 and 0.22 V)
     - 0.83%
   * - ff_hot_high (ff, 1.89 V, 85 C, R and C low)
     - none (gain-9 pair 0.22 and 0.24 V)
     - 0.80%, 1.39%
   * - ss_hot_rc_low (ss, 1.71 V, 85 C, R and C low)
     - gain-3 and gain-1 tails, 0.054 V each
     - 0.89%, 1.77%
   * - ff_cold_rc_high (ff, 1.89 V, 0 C, R and C high)
     - none
     - 0.30%

The design failure notes "Gain-9 input pair near triode when fast and hot" and "Range delays set by the current limit and the gain-9 pair" give the route to these figures.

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
     - 0.20 V, 0.94 V, 0.55 V
     - MA4 and MF measured again after MF went to 0.35 um (AC deck of the bias cell at ss_cold, schematic)

Both amplifiers sense about 0.75 to 0.81 V with low-threshold NMOS pairs, which leaves their tails near 0.2 V at 0 C. V_X1 stays at 0.752 V there.

Back end
--------

.. list-table::
   :header-rows: 1

   * - Device
     - Margin
     - Note
   * - buffer input pair M1, M2
     - 0.57 V, 0.13 V
     - M2 under the cascode
   * - buffer cascode MC2
     - 0.21 V
     - gate at 0.77 of VREF
   * - buffer tail MB3
     - 0.105 V
     - M2 at 1.2 times the width of M1 keeps it above 0.1 V, because the offset of a pair of equal devices lifted the tail node by 16 mV (0.093 V)
   * - buffer mirror M4, output M5, output source MB4
     - 0.68 V, 0.59 V, 0.75 V
     -
   * - buffer mirror M3, M4 on low-threshold devices, OUT at 1.16 V
     - 0.57 V, 0.68 V
     - 0.46 V and 0.56 V at ff, 85 C, 1.71 V (operating point of the buffer_loop circuit, schematic)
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

The switch figures come from the same scratch deck at ss_cold (schematic). The switch resistances and the reset switch gate drives were not measured again, because those devices did not change. The buffer rows come from an operating point of the buffer_loop circuit (VREF at 0.75 V) at ss_cold on the schematic with the cascode. The same deck gives the cascode MC2 0.05 to 0.08 V and M2 0.08 to 0.12 V above V_DSAT at tt, ss_hot and ff_cold, where the rule does not apply.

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
     - -0.394 %
   * - ff_hot_low
     - bandgap amplifier tail MGT, VREF amplifier tail MNT
     - -0.089 V, -0.028 V
   * - ff_hot_low
     - buffer cascode MC2, buffer input M2
     - -0.091 V, 0.038 V
   * - ss_hot_rc_low (ss, 1.71 V, 85 C, R and C low)
     - bandgap amplifier tail MGT, VREF amplifier tail MNT
     - -0.16 V, -0.11 V
   * - ss_hot_rc_low
     - buffer cascode MC2, buffer input M2
     - 0.065 V, 0.077 V
   * - ff_cold_rc_high (ff, 1.89 V, 0 C, R and C high)
     - buffer cascode MC2
     - 0.048 V

The hold_gain figures come from the settle bench through tools/crossings.toml (schematic) on the cascoded buffer with the driver rail and the flip window and RESET from DELAY3; ss_hot_rc_low gave -0.166 % and ff_cold_rc_high -0.016 %. With the earlier buffer and clock they were -0.358, -0.228 and -0.070 %. At ff_hot_low the cascode is in triode, so the loop gain at 10 kHz is only 0.3 dB above the 55.6 dB of the earlier buffer (buffer_loop through the same configuration). The buffer margins come from the operating point of the buffer_loop circuit there. Both amplifier tails fall into triode at 85 C, but V_X1 stays at 0.753 V (ff_hot_low) and 0.755 V (ss_hot_rc_low). bias_startup, buffer_stability and settling hold at all three crossings. With the KLU solver the settle bench stopped at ss_hot_rc_low with a time step too small on the bandgap pnp, so the settle deck uses the default solver.

The comparators' input pairs were not extracted at ss_cold. The comparator decides within 0.6 to 0.7 ns for 1 to 3 mV at ss_cold in a hand-run deck of its own.
