.. written by make power-table (tools/datasheet_tables.py) from the power_split run and the pumrix sign-off run

.. list-table:: Supply power by block at tt, make power-split (extracted gain core), and the power row of signoff run signoff/pumrix.toml by the CI script
   :header-rows: 1

   * - Block
     - Current
     - Power
   * - bias and references
     - 0.815 mA
     - 1.46 mW
   * - preamp
     - 4.68 mA
     - 8.39 mW
   * - servo
     - 0.0206 mA
     - 0.037 mW
   * - gain core
     - 2.97 mA
     - 5.33 mW
   * - comparators 9 and 3
     - 0.218 mA
     - 0.391 mW
   * - track-and-hold
     - 0.000136 mA
     - 0.000244 mW
   * - output buffer
     - 2.1 mA
     - 3.78 mW
   * - clock generator and switch drivers
     - 0.0388 mA
     - 0.0696 mW
   * - range_select
     - 0.00618 mA
     - 0.0111 mW
   * - sum of the blocks
     -
     - 19.47 mW
   * - supply source of the power_split testbench
     -
     - 19.47 mW
   * - power row, channel testbench
     -
     - 19.47 mW
