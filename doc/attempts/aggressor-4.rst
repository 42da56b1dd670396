Supply aggressor, attempt 4
===========================

The final drivers of the top, flip and reset switches were moved to a rail filtered from VDD by 2 kohm and 50 pF, because the flip switch stays on through the hold and its gate charge on the summing island followed VDD. The aggressor bench was changed to compare the aggressed channel with a quiet twin in the same deck at reltol = 1e-4, so that the start-up drift cancels.

The bench gave 5140 e at tt (scratch copy of the bench without the KLU solver, schematic) against 3000 e. The peak difference between the twins, 1.33 mV, falls where a supply edge lands just before the ADC instant.
