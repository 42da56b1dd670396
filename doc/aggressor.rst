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

Two cuts are kept in the design:

- The wells of all track-and-hold switches sit on a node filtered from VDD by 110 kohm and 3.6 pF.
- The ladder is fed by half the branch current of a current-mode bandgap (pnp 1 : 8), whose resistors are the ladder's own units, so every tap is a fixed voltage. This closes the pedestal path (below). For the 37 MHz square itself the taps were already quiet behind their filters.

Three more cuts each lowered their path, but were taken out again because the output buffer's hold gain at ff_cold fell below -0.2 % with them (see the note on hold gain with a fixed VREF):

- VREF from the bandgap ladder with a cascode on its follower, gate filtered to VSS. An AC run of the bias cell gave |VREF/VDD| = -45 dB at 37 MHz at tt, against -26 dB with the plain follower (schematic).
- The top, flip and reset drivers on a rail filtered from VDD by 2 kohm and 50 pF.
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

The aggressor bench with the final design gives these figures (schematic), against the 3000 e of the row:

.. list-table::
   :header-rows: 1

   * - Corner
     - error_e
     - Before these changes
   * - tt
     - 6567
     - 8515
   * - ss_hot
     - 7106
     - 7398
   * - ss_cold
     - 6605
     - 6864
   * - ff_cold
     - 6838
     - 8542

The figures before come from the sign-off run of the earlier single-channel bench, whose own floor without any square was 3165 e at tt, so the two columns do not compare one to one. With the VREF cascode, the filtered driver rail and the 14 pF bypass in place the bench gave 5114 e at tt. The row stays unmet. The largest remaining path is the output buffer's output source, and the next step is a buffer whose hold gain keeps enough margin at ff_cold to take those three cuts back.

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
