Buffer reset while bank Y is still flipped
==========================================

Fault
-----

The clock generator asserted RESET 1.60 to 1.64 ns after the CLK edge at the pin, while the flip switches of bank Y opened at 1.72 to 1.98 ns (scratch copy of the settle bench that also wrote RESET and the six flip gates, edges 2 to 7, tt, schematic). For that overlap of 0.09 to 0.38 ns the reset pinned the capacitor between VREF and the park level near 0.8 V, so the capacitor came back to track at the park level instead of its own last sample and pulled charge from its filter (review case N4).

Fix tried
---------

The flip window closes one delay earlier (DELAY2 instead of DELAY3), and RESET is taken one delay later (DELAY4 instead of DELAY3). With the top, flip and reset drivers on their filtered rail, bank Y then leaves the buffer at 1.29 to 1.56 ns and RESET is asserted at 1.96 to 2.02 ns, 0.42 to 0.67 ns later (same scratch deck, tt, schematic).

With the buffer of that time the timing moved hold_gain from -0.133 to -0.201 % at tt against -0.2 %. That buffer's loop gain, 55.9 dB at tt and 56.6 dB at ff_cold at 100 kHz (buffer_loop, schematic), left about -0.16 % by itself, and the longer open interval of the buffer between the flip and the reset took the rest. Two other orderings gave no room either:

.. list-table::
   :header-rows: 1

   * - Flip window from
     - RESET from
     - hold_gain, tt / ss_hot / ss_cold / ff_cold
   * - DELAY3
     - DELAY3
     - -0.133 / -0.049 / -0.073 / -0.163 %
   * - DELAY2
     - DELAY3
     - -0.198 % at tt (other corners not run)
   * - DELAY2
     - DELAY4
     - -0.201 / -0.050 / -0.045 / -0.150 %
   * - DELAY3
     - DELAY4
     - -0.147 / -0.064 / -0.074 / -0.198 %, and an overlap of up to 0.09 ns remained

The output buffer now has a cascode on its first-stage output branch (Output buffer cascode on the diode side). With it, the driver rail and the DELAY2 and DELAY4 timing, hold_gain is -0.131, +0.008, -0.001 and -0.033 % at tt, ss_hot, ss_cold and ff_cold (settle, schematic), but the channel bench at tt gives channel_charge 5.09 % against 5 %, where the same design with the old timing gives 4.91 % (extracted gain core). The capacitor that returns to track from its own sample instead of the park level raises the range-1 reading of the 2 pC pulse from 2.098 to 2.102 pC.

Status
------

The clock keeps the flip window and RESET from DELAY3, and review case N4 stays open in signoff/pending. The channel bench reads its 2 and 3 pC pulses (range 1) 4.9 and 3.1 % high at tt, because the sampled range-1 gain at those phases lies above the 0.18 V/pC of the conversion formula. Centring that gain would give channel_charge the room that this timing needs.
