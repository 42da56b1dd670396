Headroom at ss_cold
===================

Each block's shortest bench or an operating point of its bench deck was run once at ss_cold (ss, 1.71 V, 0 C) with the schematic. The margin is V_DS - V_DSAT of each input pair, tail, current source and switch, or the gate drive of a switch against its threshold. The rule is at least 0.1 V. The gain core's rework at the time of these runs had its own operating point with ideal tap sources and 10 uA bias, and the others used the bias cell.

Front end
---------

.. list-table::
   :header-rows: 1

   * - Device
     - Margin
     - Note
   * - preamp input M1
     - 1.26 V
     -
   * - preamp fold source MP0
     - 0.119 V
     - tightest device of the preamp
   * - preamp fold cascode MPC
     - 0.261 V
     -
   * - preamp output bias MPT, MNB
     - 0.287 V, 0.614 V
     -
   * - preamp mirror MNZ, MNY
     - 0.584 V, 0.857 V
     -
   * - preamp class-AB bias MPS2
     - below zero
     - in triode at tt as well; it sets only the idle current of the output stage
   * - servo pair MA, MB
     - 0.556 V
     -
   * - servo sinks MKA, MKB
     - 0.166 V
     -
   * - servo cascode MCB
     - 0.213 V
     -
   * - servo mirror MMA, MMB
     - 0.114 V
     -
   * - servo source MPS
     - 0.737 V
     - 0.42 V across its degeneration at 10 uA of leakage

Gain core
---------

.. list-table::
   :header-rows: 1

   * - Device
     - Margin
     - Note
   * - gain-1 input-pair tail
     - V_SD 0.14 V, so under 0.1 V above V_DSAT
     - fails the rule; listed in signoff/pending
   * - gain-9 pair and mirror (tt)
     - 0.25 V and 0.50 V
     - not extracted at ss_cold

Back end
--------

.. list-table::
   :header-rows: 1

   * - Device
     - Margin
     - Note
   * - buffer input pair
     - 0.37 V
     -
   * - buffer tail
     - 0.12 V
     -
   * - buffer output source at BUF = 0.75 V
     - 0.79 V
     - about 0.29 V at BUF = 1.25 V
   * - buffer output NMOS at BUF = 0.75 V
     - 0.59 V
     - 0.20 V at BUF = 0.35 V
   * - track/hold transmission gates, 0.3 to 1.3 V
     - 109 to 591 ohm on
     - highest at 0.95 V
   * - buffer reset switch
     - PMOS gate drive 0.30 V above threshold
     - the NMOS is off at 0.75 V, so the PMOS carries the reset

The comparators' input pairs were not extracted at ss_cold. The comparator decides within 0.6 to 0.7 ns for 1 to 3 mV at ss_cold in a scratch run.
