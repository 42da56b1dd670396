.. written by make tables (tools/datasheet_tables.py) from the enc and model runs of the pumrix sign-off run

.. list-table:: ENC at range 9 by share, signoff run signoff/pumrix.toml by the CI script
   :header-rows: 1

   * - Share
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - model, series noise at IN
     - 1766 e
     - 1931 e
     - 1705 e
     - 1690 e
   * - model, parallel noise at IN
     - 2091 e
     - 2201 e
     - 2013 e
     - 2128 e
   * - model, range-9 stage
     - 2159 e
     - 2445 e
     - 2091 e
     - 2039 e
   * - model, back end (hold kT/C only)
     - 342 e
     - 412 e
     - 359 e
     - 299 e
   * - model, total
     - 3502 e
     - 3837 e
     - 3386 e
     - 3411 e
   * - enc testbench, OUT9 peak gain
     - 1.658 V/pC
     - 1.504 V/pC
     - 1.508 V/pC
     - 1.813 V/pC
   * - enc testbench, front end and gain core at OUT9
     - 0.886 mV, 3336 e
     - 0.901 mV, 3738 e
     - 0.789 mV, 3265 e
     - 0.913 mV, 3143 e
   * - enc testbench, output buffer
     - 0.313 mV, 1178 e
     - 0.324 mV, 1343 e
     - 0.272 mV, 1125 e
     - 0.322 mV, 1109 e
   * - enc testbench, hold kT/C
     - 0.091 mV, 343 e
     - 0.099 mV, 413 e
     - 0.087 mV, 360 e
     - 0.087 mV, 299 e
   * - enc testbench, ENC (estimate)
     - 3554 e
     - 3993 e
     - 3472 e
     - 3347 e
