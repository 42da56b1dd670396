.. written by make tables (tools/datasheet_tables.py) from the channel and inl runs of the pumrix sign-off run

.. list-table:: Conversion by corner, signoff run signoff/pumrix.toml by the CI script
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - pedestal, RANGE 0, channel testbench
     - 1170.5 mV
     - 1166.9 mV
     - 1179.0 mV
     - 1167.9 mV
   * - pedestal, RANGE 1, channel testbench
     - 1165.1 mV
     - 1160.5 mV
     - 1173.1 mV
     - 1163.3 mV
   * - pedestal, RANGE 2, channel testbench
     - 1177.0 mV
     - 1172.2 mV
     - 1184.4 mV
     - 1174.3 mV
   * - range-1 gain at the sampled peak, inl testbench
     - 0.1816 V/pC
     - 0.1658 V/pC
     - 0.1655 V/pC
     - 0.2057 V/pC
   * - worst charge error against the formula, channel testbench
     - 4.91 %
     - 7.26 %
     - 7.42 %
     - 15.35 %
   * - supply power, idle, channel testbench
     - 19.27 mW
     - 18.82 mW
     - 15.12 mW
     - 21.98 mW
