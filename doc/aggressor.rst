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

The cuts at their causes are:

- The ladder is fed by half the branch current of a current-mode bandgap (pnp 1 : 8), whose resistors are the ladder's own units, so every tap is a fixed voltage. The VREF follower has a cascode whose gate is filtered to VSS (110 kohm and 1.8 pF). An AC run of the bias cell alone gives |VREF/VDD| = -45 dB at 37 MHz at tt, against -26 dB before (schematic).
- The wells of all track-and-hold switches sit on a node filtered from VDD by 110 kohm and 3.6 pF.
- The top, flip and reset drivers run from a rail filtered from VDD by 2 kohm and 50 pF, which is 24 mV below VDD on average.
- The bypass from the buffer's output source gate to VDD grew from 1.8 to 14 pF. The closed-loop supply gain of the buffer alone at 37 MHz fell from -28 to -34.5 dB at tt (AC run of the buffer in the buffer_loop circuit, schematic). A PMOS cascode on the output source, tried in the same run, did not improve it.

Measurement
-----------

The aggressor bench runs the channel twice in one deck: one copy on the aggressed supply and an identical copy on a steady supply, with the same clock, controls, detector and ADC. Both are forced to range 9, and error_e is the peak difference between their ADC words after the square starts. The copies share their start-up, so the slow settling of the filtered references after power-up cancels. The bench runs at reltol = 1e-4, because at the default tolerance ngspice accepts about 0.5 mV of charge error on the hold nodes. Without any square, the earlier single-channel bench already read 3165 e at the default tolerance and 1734 e at reltol = 1e-4 (tt, schematic), from that drift and noise alone.

Shares
------

Each share was measured with the square on the supply of one block and every other block on a steady supply, at tt, from scratch copies of the channel deck with split supply nets (schematic). The first column is the design before these changes, single channel at the default tolerance, as the peak deviation from a run without any square after removing each run's own quiet offset. Its floor from numerical noise is about 0.4 mV. The second column is the final design against a quiet twin at reltol = 1e-4.

.. list-table::
   :header-rows: 1

   * - Square on
     - Before (mV)
     - After (mV)
   * - bias and references
     - 0.99
     - SHARE_BIAS
   * - front end
     - 0.74
     - not run
   * - gain core
     - 0.75
     - not run
   * - track-and-hold switches (wells)
     - 0.63
     - SHARE_TH
   * - switch drivers (top, bottom, flip, reset)
     - 0.94
     - SHARE_DRV
   * - output buffer
     - 1.32
     - SHARE_BUF
   * - clock and logic
     - not run
     - not run

Results
-------

RESULTS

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

The slope is 15 times smaller and of the opposite sign. What is left comes from the supply rejection of the stages themselves at low frequency, and it is not flat: between 1.71 and 1.8 V it is -0.057 mV/mV at range 9, between 1.8 and 1.89 V -0.027 mV/mV.
