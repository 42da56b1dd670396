ENC, attempt 6
==============

The output buffer got a cascode on its first-stage output branch for hold gain (Output buffer cascode on the diode side), and 0.8 pF on its reference diode (CIB), which filters that diode's noise before it reaches the tail and the output source. The reference diode had been the largest share of the buffer's noise at BUF.

.. list-table:: enc bench, signoff sim runs of the design as it stands
   :header-rows: 1

   * - Corner
     - ENC before, attempt 5 (e)
     - ENC (e)
   * - tt
     - 3773
     - 3651
   * - ss_hot
     - 4238
     - 4082
   * - ss_cold
     - 3670
     - 3543
   * - ff_cold
     - 3562
     - 3459

The row stays unmet at ss_hot by 82 e.
