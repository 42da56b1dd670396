ENC, attempt 5
==============

The mirror load of the output buffer's first stage moved to low-threshold devices of the same size, and the tail gate of the buffer got a 10 pF bypass to VDD. Both were made for the supply aggressor and the hold gain (Supply aggressor, attempt 6), and the buffer's noise at OUT fell with them.

.. list-table:: enc bench, signoff sim runs, extracted gain core
   :header-rows: 1

   * - Corner
     - Buffer noise at OUT, before (mV)
     - Buffer noise at OUT (mV)
     - ENC before (e)
     - ENC (e)
   * - tt
     - 0.435
     - 0.402
     - 3844
     - 3773
   * - ss_hot
     - 0.449
     - 0.424
     - 4308
     - 4238
   * - ss_cold
     - 0.387
     - 0.357
     - 3741
     - 3670
   * - ff_cold
     - 0.445
     - 0.405
     - 3636
     - 3562

The ENC figures before come from the CI sign-off run with the extracted gain core, the buffer noise before from the schematic runs in the ENC document. ss_hot still misses 4000 e by 5.9 %. With 1.496 V/pC at OUT9 the buffer now gives 1770 e there, or 3.1 of the 18.0 million e^2, and the row needs 2.0 million less. The buffer alone would have to fall to about 1080 e, a cut of 39 % in its rms noise. Its noise was not split by device in this attempt.
