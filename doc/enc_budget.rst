.. written by make tables (tools/datasheet_tables.py) from the enc and model runs of the pumrix sign-off run

.. list-table:: ENC at range 9 by share, signoff run signoff/pumrix.toml by the CI script
   :header-rows: 1

   * - Share
     - tt
     - ss_hot
     - ss_cold
     - ff_cold
   * - model, series noise at IN
     - 1760 e
     - 1931 e
     - 1707 e
     - 1679 e
   * - model, parallel noise at IN
     - 2090 e
     - 2200 e
     - 2010 e
     - 2128 e
   * - model, range-9 stage
     - 2309 e
     - 2579 e
     - 2205 e
     - 2213 e
   * - model, back end (hold kT/C only)
     - 344 e
     - 414 e
     - 359 e
     - 301 e
   * - model, total
     - 3594 e
     - 3923 e
     - 3456 e
     - 3513 e
   * - enc testbench, OUT9 peak gain
     - 1.650 V/pC
     - 1.496 V/pC
     - 1.507 V/pC
     - 1.799 V/pC
   * - enc testbench, front end and gain core at OUT9
     - 0.908 mV, 3436 e
     - 0.918 mV, 3829 e
     - 0.807 mV, 3340 e
     - 0.940 mV, 3259 e
   * - enc testbench, output buffer
     - 0.313 mV, 1184 e
     - 0.324 mV, 1350 e
     - 0.272 mV, 1126 e
     - 0.322 mV, 1118 e
   * - enc testbench, hold kT/C
     - 0.091 mV, 344 e
     - 0.099 mV, 415 e
     - 0.087 mV, 360 e
     - 0.087 mV, 301 e
   * - enc testbench, ENC (estimate)
     - 3651 e
     - 4082 e
     - 3543 e
     - 3459 e
