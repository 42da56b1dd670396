Filtered reference after start-up
=================================

After the gain change, the channel run at tt on the schematic (be2_channel_tt) read its range-9 samples up to 20 mV below the range-9 pedestal, which is taken in the first 150 ns. A hand-run back-end deck at tt on the schematic showed the filtered reference of the buffer 15 mV above VREF 85 ns after start and still falling by 1 mV every 75 ns.

The wider input pair (120 um at 0.5 um) couples the swing of its common source node into the filtered reference through its gate capacitance. With 1.8 pF behind 500 kohm the reference took a kick of about 15 mV in the first periods and recovered over 0.9 us, so every output carried a slow offset drift across the pedestal and pulse windows.

The filter capacitor was raised to 7.2 pF (60 um square). The same deck then gave 5 mV above VREF with less than 0.1 mV of drift over 150 ns.
