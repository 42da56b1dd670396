Buffer reset while bank Y is still flipped
==========================================

The clock generator asserted RESET about 1.6 ns after the edge, while the selected capacitor of bank Y stayed on the buffer until 1.7 to 1.9 ns (scratch copy of the settle bench that wrote the phases, tt, schematic). For that overlap the reset pinned the capacitor between VREF and the park level near 0.8 V, so the capacitor came back to track at the park level instead of its own last sample and pulled charge from its filter (review case N4).

The flip window now closes one delay earlier (DELAY2), so bank Y leaves the buffer 1.3 to 1.55 ns after the edge, and RESET is taken one delay later (DELAY4), so it is asserted at 1.96 to 2.01 ns. That leaves at least 0.4 ns between the last flip switch opening and the reset, and 0.8 ns between the ADC sampling instant at 0.5 ns and the first flip switch opening. The reset still ends at 3.5 ns and the park lasts 1.5 ns instead of 1.9 ns.
