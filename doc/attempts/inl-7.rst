Range-1 INL, attempt 7
======================

What was found
--------------

The inl bench gives one INL for one sampling phase. Run at five phases of the 25 ns clock (make inl-phases, charges moved by 0, 5, 10, 15 and 20 ns, tt, extracted gain core, on the design before the V_X3 capacitor and the buffer changes of aggressor attempt 6), the range-1 INL was 0.916, 0.261, 0.458, 0.596 and 0.750%. The worst phase is more than three times the best, so most of the INL is not compression of the peak but the peak moving in time against a fixed sampling instant.

The peak of PRE comes 2.7 ns later for 4 pC than for 1 pC at tt (Preamplifier linearity and pulse shape, Linearity). A 4 pC charge steps IN by 73 mV, which takes the input device from 3.3 mA to about 1.25 mA during the rise. The closed-loop poles sit at wu = gm / (4 Cc), so while gm is low the loop is slower and the pulse rises later. The peak itself stays within 0.1% of proportional, which is why preamp_linearity is met while the sampled INL is not. A scratch run with the gain core replaced by linear resistor loads still moved the PRE peak by 3.9 ns, so the shift belongs to the preamplifier and not to its load.

What was changed
----------------

A scratch netlist (not committed) took the input device from 680 um to 170 um at the same 3.3 mA, so that its overdrive rose about twofold and its gm fell less for the same step at IN, and took one of the two Miller capacitors out so that wu stayed near equal poles.

Figures
-------

.. list-table:: scratch runs, tt, extracted gain core
   :header-rows: 1

   * - Variant
     - PRE peak shift, 4 pC against 1 pC
     - INL at phases 0, 5, 10, 15, 20 ns
     - ENC
     - preamp phase margin
   * - as built
     - 2.7 ns
     - 0.916, 0.261, 0.458, 0.596, 0.750%
     - 3844 e
     - 71.3 degrees
   * - 170 um input device, one Miller capacitor
     - -0.1 ns
     - 0.520, 0.515, 0.470, 0.419, 0.440%
     - 4443 e
     - 74.4 degrees
   * - as built now, with the 66 pF on V_X3 and the buffer of aggressor attempt 6
     - 2.7 ns
     - 0.687, 0.141, 0.118, 0.197, 0.486%
     - 3773 e
     - not run again
   * - class-AB output of Preamp class-AB output at the crossing corners, same tree
     - 4.1 ns
     - 0.657, 0.057, 0.306, 0.476, 0.795%
     - 3859 e
     - 72.6 degrees
   * - 340 um input device at twice the current (MP0 780 um)
     - -0.5 ns
     - not run
     - 4033 e
     - not run

The narrower device cut the worst phase from 0.92 to 0.52%, but its 1/f and thermal noise raised ENC at tt to 4443 e, beyond the 4000 e row that the channel already misses at ss_hot. Doubling the current instead put preamp_linearity at +1.84% against +-0.9%, because the fold and mirror devices behind the input then left saturation at 4 pC, and ENC at tt was 4033 e. Neither was kept.

Why the row stays out of reach with this preamplifier
-----------------------------------------------------

The peak-time shift follows the ratio of the IN step to the input device's overdrive. The IN step is Q / (Cdet + Cf) whatever the loop does (Preamplifier linearity and pulse shape, Input swing). Cutting the shift means more overdrive, which costs either width and so noise (ENC is already the binding row at ss_hot), or current and so headroom in the fold and the mirror (preamp_linearity). A fast loop with the shape formed by passive poles after it needs Rf Cf of 41.5 ns: halving Cf doubles the inner swing beyond 0.8 V at PRE, and halving Rf doubles its parallel noise (about 4035 e at tt by the enc bench on a scratch netlist). Each route moves another binding row past its limit. The remaining shares at tt are in attempt 6: the bench ADC switch takes 0.6% of the compression, which is the bench's model of the ADC and not the product.

The class-AB output, whose 4 pC peak comes 4.1 ns late against 2.7 ns for the class A, moves the worst phase from 0.687 to 0.795%, so it does not help this row either.

Run
---

The ENC and phase margin of the first row come from the CI sign-off run, the ENC of the third row from ENC attempt 5, and the ENC and margin of the fourth row from the class-AB runs at the sign-off corners (Preamp class-AB output at the crossing corners). The rest come from scratch copies of the schematic netlists with the inl bench at five phases (make inl-phases on a scratch tree), tt, extracted gain core, and the enc and preamp_loop benches at tt, schematic front end.
