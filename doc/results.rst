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
     - 4.908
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
     - 19.27
     -
     -
     -
   * - enc
     - <= 4000
     - e
     - extracted gain core
     - 3651
     - 4082 (missed)
     - 3543
     - 3459
   * - enc_stretch (stretch)
     - <= 3000
     - e
     - extracted gain core
     - 3651 (missed)
     - 4082 (missed)
     - 3543 (missed)
     - 3459 (missed)
   * - inl
     - <= 0.3
     - %
     - extracted gain core
     - 0.6829 (missed)
     - 0.3105 (missed)
     - 0.2197
     - 0.1581
   * - pk_spread
     - <= 2
     - %
     - extracted gain core
     - 0.1684
     - 0.3253
     - 0.53
     - 0.562
   * - pk_spread_mismatch
     - <= 2
     - %
     - extracted gain core
     - 0.8786 worst of 10
     - 0.7374 worst of 10
     - 1.099 worst of 10
     - 1.551 worst of 10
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
     - 3911 (missed)
     - 3940 (missed)
     - 3781 (missed)
     - 4031 (missed)
   * - baseline
     - <= 5
     - mV
     - extracted gain core
     - 0.15
     - 0.18
     - 0.18
     - 0.14
   * - servo_stability
     - >= 45
     - deg
     - extracted gain core
     - 77.78
     - 77.47
     - 77.66
     - 78.02
   * - preamp_stability
     - >= 60
     - deg
     - extracted gain core
     - 71.3
     - 72.55
     - 72.45
     - 69.41
   * - gain_stability
     - >= 60
     - deg
     - schematic
     - 73.61
     - 73.89
     - 72.94
     - 73.78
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
     - 0.07712
     - 0.1057
     - 0.1661
     - 0.1291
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
     - 0.1063
     - 0.05223
     - -0.09818
     - 0.4168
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
     - -0.4167
     -
     -
     -
