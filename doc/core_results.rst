.. written by make tables (tools/results_table.py) from the values.csv of the gain_core sign-off run

.. list-table:: Drawn gain core, signoff run signoff/gain_core.toml by the CI script
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - Netlist
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - core_shape
     - <= 2
     - %
     - extracted gain core
     - 0.108
     - 0.2544
     - 0.6082
     - 0.2632
