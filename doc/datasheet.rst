Pumrix datasheet
================

Pumrix is a three-range floating-point front end for one 50 pF photodiode on SKY130 at 1.8 V. A charge of up to 4 pC is converted into a pulse that is sampled at 40 MS/s in the highest of three gains (9, 3 and 1) that is still in range, and delivered to a 12-bit ADC with a 2-bit range code. The three gain stages close their loops at the same 15 MHz and drive identical RC filters, so the ranges share one pulse shape. The charge of a sample is

   charge = (pedestal(RANGE) - OUT) x 3^RANGE / (9 x 0.18 V/pC)

where pedestal(RANGE) is OUT with FORCE set to that code and no charge.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - VDD, VSS
     - supply
     - 1.71 to 1.89 V
   * - IN
     - analog input
     - photodiode cathode; photocurrent and leakage flow out of IN
   * - OUT
     - analog output
     - held sample, 0.35 to 1.25 V, for a 2 pF ADC input sampled 0.5 ns after the rising CLK edge
   * - RANGE[1:0]
     - output
     - 0 for gain 9, 1 for gain 3, 2 for gain 1, aligned with OUT
   * - CLK
     - input
     - 40 MHz
   * - RST_N
     - input
     - asynchronous reset, active low; after it every range counts as exceeded for three decisions
   * - FORCE
     - input
     - static and asynchronous; RANGE follows FORCE_RANGE from the third decision after FORCE rises
   * - FORCE_RANGE[1:0]
     - input
     - forced code, taken while FORCE is low and held while it is high; 3 selects gain 1

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - supply
     - 1.71 to 1.89 V
   * - temperature
     - 0 to 85 C
   * - detector capacitance
     - 50 pF
   * - detector leakage
     - 10 nA to 10 uA
   * - full scale
     - 4 pC (range 1), 4/3 pC (range 3), 4/9 pC (range 9)
   * - latency
     - one clock period

Results
-------

The figure of every row at every corner is in the results table of the README, from one sign-off run of the CI script. Every row whose bench contains the gain core simulates it as drawn and extracted by Magic, and every other block from its schematic, as the table's Netlist column says. The gain core layout is described in the Gain core layout document. The rows not met yet, and the reasons, are listed in signoff/pending.

Figures
-------

.. image:: channel.png

The whole channel at tt: the ADC samples of OUT and the range code for the forced pedestals and five charges from 0.15 to 3 pC.

.. image:: pulse_shapes.png

The three filter outputs for 0.3 pC at tt, each normalised to its own peak.

Both plots are drawn by tools/plots.py from the channel and pkratio runs at tt of the CI script's sign-off run of 2026-12-21 (extracted gain core, other blocks from their schematics).
