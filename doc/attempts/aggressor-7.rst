Supply aggressor, attempt 7
===========================

The final drivers of the top, flip and reset switches moved to a rail (VSW) filtered from VDD by 2 kohm and 50 pF in the clock generator, as in attempt 4. Attempt 6 had left the switch drivers at 0.63 to 0.94 mV of the 1.48 mV at tt, the largest path after the output buffer, and their gate swing sets the charge that the switches inject at the sampling and flip instants. Attempt 4 had taken the rail out again because it cost hold gain, and the buffer of attempt 6 had gained about 0.02 % of hold gain at ff_cold since then.

.. list-table:: aggressor and settle benches, signoff sim runs
   :header-rows: 1

   * - Corner
     - error_e (e)
     - Attempt 6 (e)
     - hold_gain
     - Attempt 6
     - error_e, bottom drivers on VSW too (e)
     - hold_gain, bottom drivers on VSW too
   * - tt
     - 4197
     - 5707
     - -0.141 %
     - -0.133 %
     - 4066
     - -0.220 %
   * - ss_hot
     - 4473
     - 5699
     - -0.087 %
     - -0.049 %
     - 4374
     - -0.089 %
   * - ss_cold
     - 4187
     - 5452
     - -0.052 %
     - -0.073 %
     - 4108
     - -0.071 %
   * - ff_cold
     - 4328
     - 6008
     - -0.197 %
     - -0.163 %
     - 4092
     - -0.210 %

The aggressor figures are from the extracted gain core, the hold gain from the schematic back end. Moving the bottom-plate drivers to the rail as well took off another 80 to 240 e, but took hold_gain to -0.220 % at tt and -0.210 % at ff_cold, so those drivers stay on VDD. With the same bottom drivers on VSW, 200 pF instead of 50 pF gave -0.194 and -0.205 % at tt and ff_cold, and 0.5 kohm instead of 2 kohm -0.121 and -0.200 % (settle, schematic). The hold gain therefore follows the rail's level more than its ripple.

With the rail, settling stays at 0.016 to 0.087 %, bank_offset at 0.017 to 0.070 mV, bias_startup at 0.19 to 0.23 us (schematic, four corners), and at tt the channel bench gives channel_charge 4.78 % and power 19.26 mW and the inl bench 0.692 % (extracted gain core). At the crossings hold_gain is -0.361 % at ff_hot_low and -0.243 % at ss_hot_rc_low against -0.358 and -0.228 % without the rail (settle through the crossing configuration).

The row stays unmet at about 1.4 times its limit. The remaining paths are the switch wells (0.63 mV in the share runs) and what is left of the output buffer.

With the cascoded output buffer (Output buffer cascode on the diode side) and the same driver rail, the aggressor bench gave 3912, 3941, 3781 and 4031 e at tt, ss_hot, ss_cold and ff_cold (extracted gain core), hold_gain -0.072, -0.003, +0.034 and -0.106 % and settling 0.015 to 0.083 % (settle, schematic), bank_offset 0.016 to 0.049 mV (bank, schematic) and, at tt, channel_charge 4.91 %, range errors 0 and power 19.27 mW (channel, extracted gain core). These are the figures of the design as it stands.
