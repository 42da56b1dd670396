Range-1 INL, attempt 6
======================

The gain-1 stage's share of the compression came from its reference. V_X3 is shared with the gain-3 pair, which moves it by up to 4.9 mV once the gain-3 stage passes its full scale, and A1 repeats that step 2.75 times (Gain-1 reference moved by the overloaded gain-3 stage). A scratch run with the gain-1 tail doubled and its pair at half width left the compression at A1 unchanged (-1.71% against -1.70% from 1.2 to 4 pC, tt, schematic gain core), so the pair itself was not the cause. The channel's top level now adds 66 pF of MIM on V_X3, with the clock of attempt 5.

The inl bench in the sign-off configuration (extracted gain core, one run per corner) meets the 0.3% row at ss_cold and ff_cold and misses it at tt and ss_hot.

.. list-table:: range-1 INL, inl bench, extracted gain core
   :header-rows: 1

   * - Corner
     - INL
     - before (CI sign-off run)
     - V/pC at 0.08, 0.5, 1.2, 2, 3 and 4 pC
     - run time
   * - tt
     - 0.704%
     - 0.916%
     - 0.1767, 0.1858, 0.1864, 0.1855, 0.1840, 0.1814
     - 709 s
   * - ss_hot
     - 0.312%
     - 0.507%
     - 0.1711, 0.1691, 0.1687, 0.1677, 0.1668, 0.1658
     - 617 s
   * - ss_cold
     - 0.224%
     - 0.448%
     - 0.1694, 0.1676, 0.1678, 0.1669, 0.1659, 0.1654
     - 547 s
   * - ff_cold
     - 0.155%
     - 0.507%
     - 0.2071, 0.2051, 0.2068, 0.2067, 0.2061, 0.2056
     - 704 s

The channel bench on the same configuration kept 0 range errors at every corner and gave a charge error of 4.67% at tt against 4.43% before, because range 1 now holds its gain near 0.186 V/pC up to 3 pC while the charge formula takes 0.18 V/pC.

The scratch deck with internal nodes splits the compression as before (tt, schematic gain core, 375 s).

.. list-table:: range-1 compression by stage with the V_X3 capacitor, tt, schematic gain core
   :header-rows: 1

   * - Node
     - Share from 1.2 to 4 pC
     - INL of the node
   * - PRE peak (preamp)
     - -0.10%
     - 0.10%
   * - A1 peak (gain-1 stage)
     - -0.42%
     - 0.18%
   * - OUT1 at the sampling instant (filter and the fixed sampling phase)
     - -0.81%
     - 0.43%
   * - OUT held on the buffer (hold capacitor and buffer)
     - -0.15%
     - 0.50%
   * - ADC word (the bench's ADC switch)
     - -0.60%
     - 0.65%

Two shares now lead, and neither lies in the gain stages. PRE peaks 2.4 ns later at 4 pC than at 1.2 pC and A1 3.25 ns later, because the preamp's slow loop (review case N1) lets a large charge rise more slowly. The bench samples every charge 63 ns after it, about 6 ns past the peak of A1, where the same pulse 3.25 ns later would read 2.0% lower. The wider large pulse gives part of that back, which leaves -0.81%. This share changes sign with the sampling phase, which one phase cannot show (review case N2). The bench's ADC is a transmission gate onto 2 pF whose charge on opening adds 6.8 mV to OUT near the 1.16 V baseline and less as OUT falls, so the word swing is 2.1% larger than OUT at 1.2 pC and 1.5% at 4 pC. That share belongs to the bench's model of the ADC and not to the channel. Without these two shares the compression at tt would be about 0.7%, which at the ratio of INL to compression in these runs (0.3) is about 0.2% INL, by estimate.

Afterwards
----------

The clock change of attempt 5 (flip window from DELAY2, RESET from DELAY4) was taken back, because it took hold_gain to -0.201% at tt against -0.2% (Buffer reset while bank Y is still flipped). The 66 pF on V_X3 stays. With the old clock and the V_X3 capacitor, the inl bench gave 0.687% at tt at the sign-off phase (make inl-phases on a scratch tree, extracted gain core, 0.687, 0.141, 0.118, 0.197 and 0.486% at phases 0, 5, 10, 15 and 20 ns); attempt 7 follows the phase dependence.
