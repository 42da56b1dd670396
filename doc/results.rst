.. written by make tables (tools/results_table.py) from the values.csv of the pumrix sign-off run

.. list-table:: Results by corner, signoff run signoff/pumrix.toml by the CI script
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - Netlist
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - channel_charge
     - <= 5
     - %
     - extracted gain core
     - 4.809
     -
     -
     -
   * - channel_ranges
     - <= 0
     - count
     - extracted gain core
     - 0
     - 0
     - 0
     - 0
   * - power
     - <= 30
     - mW
     - extracted gain core
     - 19.47
     -
     -
     -
   * - enc
     - <= 4000
     - e
     - extracted gain core
     - 3625
     - 4070 (missed)
     - 3557
     - 3409
   * - enc_stretch (stretch)
     - <= 3000
     - e
     - extracted gain core
     - 3625 (missed)
     - 4070 (missed)
     - 3557 (missed)
     - 3409 (missed)
   * - inl
     - <= 0.3
     - %
     - extracted gain core
     - 0.6823 (missed)
     - 0.3384 (missed)
     - 0.2522
     - 0.1701
   * - pk_spread
     - <= 2
     - %
     - extracted gain core
     - 0.1372
     - 0.2206
     - 0.4904
     - 0.3786
   * - pk_spread_mismatch
     - <= 2
     - %
     - extracted gain core
     - 0.9202 worst of 10
     - 0.6321 worst of 10
     - 0.9385 worst of 10
     - 1.061 worst of 10
   * - settling
     - <= 0.1
     - %
     - schematic
     - 0.01762
     - 0.06315
     - 0.08264
     - 0.01542
   * - aggressor
     - <= 3000
     - e
     - extracted gain core
     - 3638 (missed)
     - 3759 (missed)
     - 3470 (missed)
     - 3636 (missed)
   * - baseline
     - <= 5
     - mV
     - extracted gain core
     - 0.15
     - 0.18
     - 0.17
     - 0.14
   * - servo_stability
     - >= 45
     - deg
     - extracted gain core
     - 77.77
     - 77.47
     - 77.66
     - 78.02
   * - preamp_stability
     - >= 60
     - deg
     - extracted gain core
     - 71.26
     - 72.54
     - 72.43
     - 69.34
   * - gain_stability
     - >= 60
     - deg
     - schematic
     - 73.22
     - 73.56
     - 73.3
     - 72.89
   * - buffer_stability
     - >= 60
     - deg
     - schematic
     - 66.06
     - 67.56
     - 69.3
     - 63.49
   * - bias_startup
     - <= 5
     - us
     - schematic
     - 0.2077
     - 0.2251
     - 0.2159
     - 0.192
   * - model_agreement
     - <= 1
     - %
     - extracted gain core
     - 0.08988
     - 0.1316
     - 0.216
     - 0.1093
   * - logic_bench
     - <= 0
     - count
     - no analog netlist
     - 0
     -
     -
     -
   * - logic_setup
     - >= 0
     - ns
     - no analog netlist
     - 0.0019
     -
     -
     -
   * - logic_hold
     - >= 0
     - ns
     - no analog netlist
     - 0.1499
     -
     -
     -
   * - logic_route
     - <= 0
     - count
     - no analog netlist
     - 0
     -
     -
     -
   * - preamp_linearity
     - >= -0.9 and <= 0.9
     - %
     - extracted gain core
     - 0.1931
     - 0.1623
     - 0.0263
     - 0.4822
   * - bank_offset
     - <= 0.26
     - mV
     - schematic
     - 0.0207
     - 0.01995
     - 0.01602
     - 0.04871
   * - hold_gain
     - >= -0.2 and <= 0.2
     - %
     - schematic
     - -0.07236
     - -0.002906
     - 0.03446
     - -0.1057
   * - conversion_gain
     - >= -5 and <= 5
     - %
     - extracted gain core
     - 0.3356
     -
     -
     -
