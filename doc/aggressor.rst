Supply rejection
================

The specification judges supply rejection with a 20 mV square wave at 37 MHz on VDD, with 1 ns edges, asynchronous to the 40 MHz clock. Against the sampling clock it beats at 3 MHz, so its edges slide across every phase of the sampling, flip and ADC instants once in 13 periods. The row allows 3000 e at range 9, which is 0.78 mV at OUT, because 1.62 V/pC at OUT9 makes one electron 0.26 uV.

Paths
-----

The square reaches OUT through these paths of the back end and the references:

- The ladder taps and VREF were ratios of VDD. The taps sit behind RC filters of 10 us, but the VREF follower drew its drain current straight from VDD, and VREF at the sampling instant goes to OUT with unity gain.
- The n-wells of the transmission gates sit on VDD, and their junctions reach the sampled nodes and the buffer output.
- The gates of the reference, flip and reset switches swing to VDD, so their channel charge follows VDD at the sampling instant, and the flip switch, which stays on through the hold, carries VDD onto the summing island for the whole hold.
- The gate of the output source of the buffer follows VDD only as far as its bypass capacitor outweighs its drain capacitance.

These cuts are kept in the design:

- The wells of all track-and-hold switches sit on a node filtered from VDD by 110 kohm and 3.6 pF.
- The ladder is fed by half the branch current of a current-mode bandgap (pnp 1 : 8), whose resistors are the ladder's own units, so every tap is a fixed voltage. This closes the pedestal path (below). For the 37 MHz square itself the taps were already quiet behind their filters.
- The VREF follower is 400 um at 0.35 um instead of 200 um at 0.15 um. Its drain conductance had carried the square onto VREF, and an AC run of the bias cell (schematic) gives |VREF/VDD| at 37 MHz of -36 to -40 dB over the four corners against -24 to -28 dB before. A 0.5 um follower gave -40 dB but cost hold gain at the hot low-supply crossing (design failure note "VREF follower length").
- The final drivers of the top, flip and reset switches run from a rail (VSW) filtered from VDD by 2 kohm and 50 pF, so their gate swing and channel charge no longer follow the square. The bottom-plate drivers stay on VDD, because on the rail they took hold_gain past -0.2 % (Supply aggressor, attempt 7).
- In the output buffer, 75 fF from VDD to the output stage gate. A supply edge injects the drain and gate-drain charge of the output source into OUT, and the same edge now lifts the output stage gate by the amount that sinks it. The tail gate has 10 pF to VDD, so the tail current holds through the edges.

The buffer alone was measured in transient in the buffer_loop circuit, with the 20 mV square on its supply, the loop closed through the flipped hold capacitor and OUT at 1.16 V (scratch deck, schematic). The peak deviation at the ADC capacitor is:

.. list-table::
   :header-rows: 1

   * - Corner
     - Before (mV)
     - With the cuts (mV)
   * - tt
     - 1.15
     - 0.62
   * - ss_hot
     - 1.24
     - 0.74
   * - ss_cold
     - 1.10
     - 0.60
   * - ff_cold
     - 1.24
     - 0.62

Before the cuts, the output source, its diode and bypass gave 1.10 mV of the 1.15 mV at tt with the rest of the buffer on a quiet supply, and the rest gave 0.36 mV, as a slow negative step that comes from the tail source. What is left is a positive peak of about 0.4 mV within 1 ns of the edge and a negative step of about 0.4 mV that decays over the following 10 ns.

Three more cuts each lowered their path, but were taken out again because the output buffer's hold gain at ff_cold fell below -0.2 % with them (design failure note "Hold gain with a fixed VREF"):

- VREF from the bandgap ladder with a cascode on its follower, gate filtered to VSS. An AC run of the bias cell gave |VREF/VDD| = -45 dB at 37 MHz at tt, against -26 dB with the plain follower (schematic).
- The top, flip and reset drivers on a rail filtered from VDD by 2 kohm and 50 pF (back in the design since attempt 7, with the buffer of attempt 6).
- 14 pF instead of 1.8 pF from the buffer's output source gate to VDD. The closed-loop supply gain of the buffer at 37 MHz fell from -28 to -34.5 dB at tt (AC run of the buffer in the buffer_loop circuit, schematic), but the gate then recovered more slowly from each output step. A PMOS cascode on the output source did not improve the supply gain, because the drain and gate-drain capacitance of the source still inject into the output.

Measurement
-----------

The aggressor bench runs the channel twice in one deck: one copy on the aggressed supply and an identical copy on a steady supply, with the same clock, controls, detector and ADC. Both are forced to range 9, and error_e is the peak difference between their ADC words after the square starts. The copies share their start-up, so the slow settling of the filtered references after power-up cancels. The bench runs at reltol = 1e-4, because at the default tolerance ngspice accepts about 0.5 mV of charge error on the hold nodes. Without any square, the earlier single-channel bench already read 3165 e at the default tolerance and 1734 e at reltol = 1e-4 (tt, schematic), from that drift and noise alone. The two channels and the tighter tolerance cost time: the bench takes 367 to 547 s of one CPU over the four corners with the KLU solver.

Shares
------

Each share was measured with the square on the supply of one block and every other block on a steady supply, at tt, from scratch copies of the channel deck with split supply nets (schematic). The runs were single channels at the default tolerance on the design before these changes. The share is the peak deviation from a run without any square, after removing the offset that each run already had before the square started. The numerical floor of these runs is about 0.4 mV, so the front end and gain core shares are at that floor. Clock and logic were not run alone.

.. list-table::
   :header-rows: 1

   * - Square on
     - Peak at OUT (mV)
   * - bias and references
     - 0.99
   * - front end
     - 0.74
   * - gain core
     - 0.75
   * - track-and-hold switch wells
     - 0.63
   * - switch drivers (top, bottom, flip, reset)
     - 0.94
   * - output buffer
     - 1.32

Repeated at reltol = 1e-4 on an intermediate design (bandgap VREF with cascode, filtered wells, 14 pF bypass), as single channels judged against a linear trend of their quiet words, the drivers gave 0.63 mV and the buffer 1.14 mV, so the output buffer stays the largest path. Its output source injects its drain and gate-drain charge into OUT at every supply edge, and the loop removes it within a few nanoseconds, so the error is largest when a supply edge falls just before the ADC instant.

Results
-------

The aggressor bench gives these figures against the 3000 e of the row (signoff sim runs with the extracted gain core):

.. list-table::
   :header-rows: 1

   * - Corner
     - error_e
     - Before the buffer and VREF cuts (CI sign-off run)
   * - tt
     - 5707
     - 7375
   * - ss_hot
     - 5699
     - 7735
   * - ss_cold
     - 5452
     - 7340
   * - ff_cold
     - 6008
     - 7813

The row stays unmet, and the paths left are mostly outside the output buffer and the references. At tt the cuts took 0.53 mV off the buffer's own peak and 10 dB off VREF, and the bench figure fell by 1668 e, or 0.43 mV. What is left, 1.48 mV at tt, is about twice the 0.78 mV of the row. The share runs above put the switch drivers at 0.63 to 0.94 mV and the switch wells at 0.63 mV, each close to the whole row, and both paths are in the track-and-hold and its drivers. The filtered driver rail of the fourth attempt then came back for the top, flip and reset drivers, and the aggressor bench gave 4197, 4473, 4187 and 4328 e at tt, ss_hot, ss_cold and ff_cold (extracted gain core), with hold_gain at -0.197 % at ff_cold (Supply aggressor, attempt 7). With the cascoded output buffer the bench gives 3912, 3941, 3781 and 4031 e, and hold_gain has 0.09 % of room at ff_cold. What is left, about 1.05 mV at OUT, is still 1.3 times the row.

Pedestals against supply
------------------------

The pedestal of each range was measured with FORCE set to its code and no charge, at tt with VDD of 1.71, 1.8 and 1.89 V (scratch copy of the channel deck cut to its forced windows, schematic). The supply at the channel is 5 mV below the source because of the 0.5 ohm source resistance. Before the bandgap ladder every pedestal moved by 0.64 mV per mV of supply.

.. list-table::
   :header-rows: 1

   * - RANGE
     - 1.71 V (mV)
     - 1.8 V (mV)
     - 1.89 V (mV)
     - Slope (mV/mV)
   * - 0 (gain 9)
     - 1163.27
     - 1158.13
     - 1155.69
     - -0.042
   * - 1 (gain 3)
     - 1158.21
     - 1153.29
     - 1150.37
     - -0.044
   * - 2 (gain 1)
     - 1169.88
     - 1164.77
     - 1162.12
     - -0.043

These runs were made while VREF still came from the bandgap ladder. VREF went back to a ratiometric divider afterwards, and it reaches OUT only as its movement between the sampling instant and the buffer's filtered copy. The channel bench at tt with the final design reads pedestals of 1158.6, 1152.6 and 1164.7 mV, within 0.7 mV of the 1.8 V column. The slope is 15 times smaller and of the opposite sign. What is left comes from the supply rejection of the stages themselves at low frequency, and it is not flat: between 1.71 and 1.8 V it is -0.057 mV/mV at range 9, between 1.8 and 1.89 V -0.027 mV/mV.
