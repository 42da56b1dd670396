Output buffer settling tail
===========================

The first settle run at tt (schematic) gave 0.20 % against the 0.1 % limit. OUT overshot by about 10 mV and then crept back with a time constant near 10 ns, and the summing node followed VREF as it recovered.

Two couplings caused the tail. The output swing reached the shared PMOS bias node through the drain-gate capacitance of the 1.6 mA output source, which moved both the output and the tail currents until the 20 uA diode recharged the node. The tracking bank also kicked VREF by a few millivolts, and the buffer copied VREF onto OUT.

The output source gate now hangs on its own RC (20 kohm, 1.8 pF to VDD), and the buffer reference input takes VREF through a 500 kohm and 1.8 pF filter. A first filter of 85 ns still let the filtered reference drift by 0.7 mV during the hold, which gave 0.098 % at ss_cold, so its time constant was raised to 0.9 us. The settle bench then read 0.012 % at tt and 0.009 % at ss_cold.

The first bench also opened the ADC switch 2 ns before the clock edge, so its charge injection fell inside the settled window. The ADC clock now opens the switch 0.5 ns after the edge.
