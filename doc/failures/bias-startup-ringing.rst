Start-up time read from trapezoidal ringing
===========================================

The startup bench reported start_us = 36 us at ss_cold for the 10 ns ramp although the reference was up
after 0.2 us. The bias currents carried a 3 % ripple that came and went with the time step, which is the
trapezoidal integration ringing on the large mirror gate capacitance, and the 5 % window caught it.
The bench now runs with Gear integration, and the same run gives 0.20 us
(startup at ss_cold, schematic).
