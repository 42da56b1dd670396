Sign of the current ratio in the buffer loop bench
==================================================

The buffer_loop bench injects its test current at AMP, the driver side of the probe source, whose positive terminal is on LOAD. Its current ratio was written as -(1 - i)/i, with i the branch current of the probe source, which takes the current into the load side for the current into the driver side. The ratio is -(1 + i)/i. On an amplifier of known loop gain (gain -100 behind 1 kohm into a 2 kohm divider, tests/cases/loop_probe_known.sp) the old form gave 33.55 at DC where the loop gain is 33.33, and the error grows near crossover.

With the ratio corrected, buffer_stability reads 66.1, 67.6, 69.3 and 63.5 deg at tt, ss_hot, ss_cold and ff_cold, against 63.9, 66.2, 68.0 and 60.7 deg before, and the loop gain at 10 kHz is 62.9 to 66.2 dB (``signoff sim signoff/pumrix.toml buffer_loop --corner tt,ss_hot,ss_cold,ff_cold``, schematic). The preamp and servo benches inject at the load side of their probes and were already right. tests/test_loop_probe.py now runs the bench's own formula on the known amplifier.
