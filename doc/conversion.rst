.. written by make tables (tools/datasheet_tables.py) from the channel and inl runs of the pumrix sign-off run

.. list-table:: Conversion by corner, signoff run signoff/pumrix.toml by the CI script
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - pedestal, RANGE 0, channel testbench
     - 1162.9 mV
     - 1158.0 mV
     - 1173.3 mV
     - 1159.8 mV
   * - pedestal, RANGE 1, channel testbench
     - 1162.6 mV
     - 1157.7 mV
     - 1171.0 mV
     - 1160.9 mV
   * - pedestal, RANGE 2, channel testbench
     - 1175.5 mV
     - 1170.3 mV
     - 1182.9 mV
     - 1172.5 mV
   * - range-1 gain at the sampled peak, inl testbench
     - 0.1814 V/pC
     - 0.1655 V/pC
     - 0.1649 V/pC
     - 0.2055 V/pC
   * - worst charge error against the formula, channel testbench
     - 4.81 %
     - 6.75 %
     - 7.56 %
     - 15.13 %
   * - supply power, idle, channel testbench
     - 19.47 mW
     - 19.02 mW
     - 15.28 mW
     - 22.21 mW
