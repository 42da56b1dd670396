INL bench ending before the last peak
=====================================

The inl bench stopped 110 ns after its last charge (4 pC at 2150 ns), while the word that holds a pulse's peak is taken about 125 ns after the charge at the slow corners. The last point was then read from the rising edge of its pulse, 11% below the others at ss_hot, although OUT1 itself stayed within 0.3% of proportional (scratch copy of the inl deck that also wrote PRE, OUT1 and OUT, ss_hot, schematic). The run now ends 300 ns after the last charge, and the measurement fails when the run does not cover 250 ns after every charge.
