Buffer reset while bank Y is still flipped
==========================================

Fault
-----

The clock generator asserts RESET 1.60 to 1.64 ns after the CLK edge at the pin, while the flip switches of bank Y open at 1.72 to 1.98 ns (scratch copy of the settle bench that also wrote RESET and the six flip gates, edges 2 to 7, tt, schematic). For that overlap of 0.09 to 0.38 ns the reset pins the capacitor between VREF and the park level near 0.8 V, so the capacitor comes back to track at the park level instead of its own last sample and pulls charge from its filter (review case N4).

Fix tried
---------

The flip window was closed one delay earlier (DELAY2 instead of DELAY3), so that bank Y left the buffer at 1.29 to 1.55 ns, and RESET was taken one delay later (DELAY4 instead of DELAY3), so that it was asserted at 1.96 to 2.01 ns. This removed the overlap, and the range-1 INL figures of INL attempt 6 were made with it.

Why it was taken back
---------------------

The same change moved the held-sample gain of the settle bench (schematic) from -0.133, -0.049, -0.073 and -0.163% to -0.201, -0.050, -0.045 and -0.150% at tt, ss_hot, ss_cold and ff_cold, so hold_gain missed its limit of -0.2% at tt. Two variants were run:

.. list-table::
   :header-rows: 1

   * - Flip window from
     - RESET from
     - hold_gain, tt / ss_hot / ss_cold / ff_cold
     - Flip switches off against RESET on
   * - DELAY3
     - DELAY3
     - -0.133 / -0.049 / -0.073 / -0.163%
     - overlap of 0.09 to 0.38 ns (tt)
   * - DELAY2
     - DELAY3
     - -0.198% at tt (other corners not run)
     - RESET 0.05 to 0.3 ns after (tt)
   * - DELAY2
     - DELAY4
     - -0.201 / -0.050 / -0.045 / -0.150%
     - RESET 0.4 ns or more after (tt)
   * - DELAY3
     - DELAY4
     - -0.147 / -0.064 / -0.074 / -0.198%
     - still an overlap of up to 0.09 ns at tt, ss_hot and ss_cold

The held-sample gain is set by the buffer's loop gain. The buffer_loop bench gives 55.9 dB at tt and 56.6 dB at ff_cold at 100 kHz, which alone leaves about -0.16%; the summing node moves 0.7 mV while OUT moves from 1.2 to 0.4 V (same scratch run). Any change that leaves the buffer open for longer, or shortens the park, takes the rest of the 0.2% budget. A longer reference-side input device in the buffer (M2 at 1 um and 240 um) raised the loop gain by 2.4 dB at tt but cut the phase margin at ff_cold to 58.4 degrees against 60 (buffer_loop, schematic, all four corners); a longer second-stage device (M5 at 1.5 um) cut the margin to 51 degrees.

Status
------

The clock stays as it was (flip window from DELAY3, RESET from DELAY3), and review case N4 stays open in signoff/pending. Its mend needs a buffer with about 6 dB more loop gain at the same crossover and margin, for example a cascoded first stage, after which the DELAY2 and DELAY4 timing above can come back.
