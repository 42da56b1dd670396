Preamplifier linearity and pulse shape
======================================

The preamplifier is a transimpedance stage whose closed loop forms the two 40 ns poles of the pulse.
Its loop transfer is Rf / (1 + s Rf Cf + s^2 Rf (Cdet + Cf) / wu), where wu is the unity-gain
frequency of the amplifier (gm of the input device over four times the Miller capacitance, because
of the 4:1 mirror). Rf is 22.2 kohm and Cf 3.75 pF, so Rf Cf is 83 ns at tt, and the Miller
capacitors (two of 58 um) set wu for two equal poles of Rf Cf / 2.

Input swing
-----------

With the shape formed inside the loop, the voltage at IN does not depend on the amplifier. Writing
the current balance at IN for a charge Q and an output with two equal poles of tau, with
Rf Cf = 2 tau, gives

   v_IN(t) = -Q / (Cdet + Cf) x (1 - t/tau) x exp(-t/tau)

so IN first steps by Q / (Cdet + Cf), 74 mV for 4 pC, whatever the loop gain. A faster loop with the
second pole formed by a passive RC after it would need the inner output to step by Q / Cf before the
RC, about 2 V for 4 pC, which 1.71 V cannot carry. The input device must therefore stay linear over
a 74 mV step that turns off most of its standing current, and every device behind it must carry that
current swing without leaving saturation. The preamp_lin bench measures the step at 73.3 to 73.6 mV
at every corner (schematic), as the formula gives.

The first preamp compressed for three reasons, found with scratch transients of the front end and
gain core:

- the 4:1 mirror output MNY went into triode at four to six times its 92 uA, on 1.1 kohm of
  degeneration (Preamp mirror output in triode);
- the fold cascode MPC, at four times its standing current, lifted FOLD until the 4.2 mA source MP0
  went into triode at ss_hot (Preamp fold source at the edge of triode);
- the slower loop then held IN down longer, so the peak came late and low.

The mirror is now four times wider with a quarter of the degeneration, and MPC is 480 um wide. The
input device stays at 3.3 mA. Source degeneration was not used, because about 30 ohm would be needed
for a useful gain in linearity, and its thermal noise would add more than the input device's own to
the series noise (about 1200 e at ENC by a hand estimate). A 6.3 mA input device was tried and gave
+0.25% at tt, but it raised the supply coupling (Preamp output source and the supply).

Linearity
---------

The preamp_lin bench (benches/preamp_lin.sp) drives the front end, the bias cell and the gain core
with 1 ns charges of 0.3, 1 and 4 pC through the 50 pF detector and prints the deviation of the
4 pC PRE peak from four times the 1 pC peak. Its row, preamp_linearity, allows +-0.9%, which is half
of the 0.3% INL budget, because a quadratic compression over the inl bench's charges gives an INL of
one sixth of this deviation. It takes 12 to 20 s of CPU a run.

All figures below are from the schematic, preamp_lin bench at each corner.

.. list-table:: present preamp
   :header-rows: 1

   * - Corner
     - PRE 1 pC
     - PRE 4 pC
     - PRE deviation
     - OUT1 1 pC
     - OUT1 4 pC
     - OUT1 deviation
     - PRE peak, 1 pC
     - 4 pC later by
   * - tt
     - 0.1951 V
     - 0.7810 V
     - +0.07%
     - 0.1868 V
     - 0.7350 V
     - -1.62%
     - 45.9 ns
     - 2.7 ns
   * - ss_hot
     - 0.1789 V
     - 0.7156 V
     - +0.00%
     - 0.1694 V
     - 0.6682 V
     - -1.39%
     - 52.5 ns
     - 3.1 ns
   * - ss_cold
     - 0.1784 V
     - 0.7123 V
     - -0.17%
     - 0.1693 V
     - 0.6679 V
     - -1.37%
     - 51.1 ns
     - 3.8 ns
   * - ff_cold
     - 0.2119 V
     - 0.8508 V
     - +0.37%
     - 0.2047 V
     - 0.8049 V
     - -1.71%
     - 40.3 ns
     - 1.8 ns

.. list-table:: first preamp, same bench
   :header-rows: 1

   * - Corner
     - PRE 1 pC
     - PRE 4 pC
     - PRE deviation
     - OUT1 deviation
     - PRE peak, 1 pC
     - 4 pC later by
   * - tt
     - 0.2003 V
     - 0.7567 V
     - -5.57%
     - -6.35%
     - 34.6 ns
     - 14.4 ns
   * - ss_hot
     - 0.1772 V
     - 0.6481 V
     - -8.58%
     - -8.56%
     - 46.4 ns
     - 25.0 ns
   * - ss_cold
     - 0.1827 V
     - 0.6916 V
     - -5.39%
     - -5.58%
     - 38.1 ns
     - 16.6 ns
   * - ff_cold
     - 0.2200 V
     - 0.8421 V
     - -4.30%
     - -5.87%
     - 29.8 ns
     - 9.7 ns

The gain-1 stage now holds most of the front end's compression, 1.4 to 2.1% at 4 pC, with OUT1
about 0.74 V below its 1.16 V baseline at tt. The whole-channel result is in the inl bench.

The inl bench runs the whole channel forced to range 1 with charges from 0.08 to 4 pC at one
sampling phase (schematic, every corner). Its figures, with the gain of each point, are below. They
were run before the servo source was narrowed (Servo amplifier output at the fast hot crossing), which
moves the preamp_lin figures by less than 0.01%.

.. list-table:: range-1 INL, inl bench (schematic)
   :header-rows: 1

   * - Corner
     - INL
     - first preamp
     - V/pC at 0.08, 0.5, 1.2, 2, 3 and 4 pC
   * - tt
     - 0.87%
     - 2.57%
     - 0.184, 0.186, 0.187, 0.186, 0.184, 0.180
   * - ss_hot
     - 5.36%
     - 18.5%
     - 0.170, 0.168, 0.168, 0.167, 0.165, 0.146
   * - ss_cold
     - 4.36%
     - 5.58%
     - 0.170, 0.168, 0.167, 0.166, 0.164, 0.148
   * - ff_cold
     - 0.37%
     - 0.44%
     - 0.209, 0.208, 0.206, 0.205, 0.204, 0.203

The row allows 0.3% and is still missed. At tt and ff_cold the gain falls by 3 to 4% from 1.2 to 4 pC,
of which the preamp gives almost none and the gain-1 stage 1.6%, so the track-and-hold and the output
buffer give the rest, together with the 2 to 3 ns later peak of a 4 pC pulse at a fixed sampling
phase. At ss_hot and ss_cold the 4 pC point reads 12% and 10% below the 3 pC gain, while OUT1 itself
is only 1.4% below four times its 1 pC peak there, so the range-1 sample is clipped between OUT1 and
the ADC.

Peak time and sampling phase
----------------------------

The 4 pC peak of PRE stays within 0.4% of four times the 1 pC peak at every corner, but it comes
1.8 to 3.8 ns later (table above). During the rise the 73 mV step at IN takes the input device from
3.3 mA to about 1.25 mA. The closed-loop poles sit at wu = gm / (4 Cc), so while gm is low the loop is
slower and a large pulse rises later. A scratch run with the gain core replaced by linear resistor
loads moved the PRE peak by 3.9 ns, so the shift is the preamplifier's own.

At 40 MS/s the channel takes one sample of each pulse near its peak, and a later peak changes that
sample by the slope of the pulse at the sampling instant. The error is therefore a function of the
phase of the charge against the clock. The inl bench puts every charge at one phase; make inl-phases
runs it at five phases 5 ns apart (tt, extracted gain core, scratch tree of the design as signed off):

.. list-table:: range-1 INL against the phase of the charges
   :header-rows: 1

   * - Phase of the charges
     - 0 ns (sign-off)
     - 5 ns
     - 10 ns
     - 15 ns
     - 20 ns
   * - class-A output (as built)
     - 0.687%
     - 0.141%
     - 0.118%
     - 0.197%
     - 0.486%
   * - class-AB output (Preamp class-AB output at the crossing corners)
     - 0.657%
     - 0.057%
     - 0.306%
     - 0.476%
     - 0.795%

Three of the five phases meet the 0.3% row with the class-A output, and the sign-off phase is the
worst of the five at tt. A photodetector's charge comes at any phase, so the worst phase is the
figure that counts. The shift follows the ratio of the IN step to the input device's overdrive, and
each way to raise the overdrive moved another binding row past its limit (Range-1 INL, attempt 7).

Pulse tail
----------

The first preamp's Miller capacitors had been set for the peak time and gain, not for equal poles.
Its loop was faster than equal poles need, so the closed loop had a slow pole and a fast one, and PRE
kept 2.37% of its peak at 300 ns at tt and 6.67% at ss_hot. The faster mirror and fold split the poles
further, to a slow one near 70 ns (Preamp closed-loop poles split). With the Miller capacitors for
equal poles at tt, PRE follows two poles of Rf Cf / 2 at every corner. The
slow part that remains follows Rf Cf itself, which the untrimmed res_high_po and MIM move from 64 ns
at ff_cold to 106 ns at ss_hot, so the pulse can hold two 40 ns poles only at tt. The loop damping
tracks those corners closely, leaving PRE 0.6% of its peak above two equal poles at 300 ns at the
slow corners and 0.45% below at ff_cold.

.. list-table:: tail left after the charge, in % of the peak (schematic, preamp_lin bench)
   :header-rows: 1

   * - Corner
     - Rf Cf
     - PRE at 300 ns
     - two poles of Rf Cf / 2
     - OUT9 at 390 ns, 0.3 pC
     - OUT9 at 390 ns, first preamp
   * - tt
     - 83.3 ns
     - 1.53
     - 1.45
     - 0.30
     - 0.83
   * - ss_hot
     - 106.0 ns
     - 6.00
     - 5.35
     - 2.58
     - 3.25
   * - ss_cold
     - 101.4 ns
     - 4.97
     - 4.33
     - 1.97
     - 2.69
   * - ff_cold
     - 64.3 ns
     - -0.23
     - 0.22
     - -0.13
     - -0.02

Two equal 40 ns poles leave 0.2% at 390 ns. The servo, the bias lines and the gain core add no slow
part that the figure shows: OUT9 falls below PRE's tail because the gain stage and filter delay it by
only 15 to 20 ns. tools/tail_plot.py draws the figure from the four preamp_lin runs.

.. image:: pulse_tail.png

Output stage
------------

The output stays class A: a 0.8 mA PMOS source MPO on the filtered PG line and an NMOS common-source
pull-down MNO that carries both Miller capacitors. A class-AB output with a floating control between
two gates was built and measured, and it either let the supply into PRE or could not follow a 4 pC
charge (Preamp class-AB output and the supply). MPO is 1 um long, so its output conductance, which
carried most of the supply current into PRE, is half that of the 0.5 um device.

The preamp_supply bench (benches/preamp_supply.sp) gives the coupling from VDD to PRE and to OUT9
at 37 MHz through the front end and gain core (AC run, schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - PRE / VDD
     - OUT9 / VDD
     - OUT9 / VDD, first preamp
   * - tt
     - 0.0025
     - 0.0045
     - 0.0092
   * - ss_hot
     - 0.0036
     - 0.0032
     - 0.0096
   * - ss_cold
     - 0.0028
     - 0.0018
     - 0.0049
   * - ff_cold
     - 0.0019
     - 0.0081
     - 0.0126

The coupling to OUT9 is now below that of the first preamp at every corner. The aggressor bench,
which adds the back end, was not run for this change.

With the extracted gain core as it stands (pair wells on a filtered VDD), the same bench gives PRE/VDD
of 0.0032, 0.0047, 0.0038 and 0.0020 and OUT9/VDD of 0.0102, 0.0082, 0.0076 and 0.0121 at tt, ss_hot,
ss_cold and ff_cold (signoff sim runs); the aggressor figures are in the datasheet.
