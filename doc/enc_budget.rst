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
   * - model, parallel noise at IN with the leakage's shot noise
     - 2208 e
     - 2338 e
     - 2155 e
     - 2224 e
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
     - 3574 e
     - 3917 e
     - 3472 e
     - 3471 e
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
   * - enc testbench, shot noise of the 1 uA leakage
     - 0.189 mV, 713 e
     - 0.190 mV, 789 e
     - 0.186 mV, 772 e
     - 0.188 mV, 647 e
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
     - 3625 e
     - 4070 e
     - 3557 e
     - 3409 e
