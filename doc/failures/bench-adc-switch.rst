ADC sampling switch of the channel benches
==========================================

The channel benches first took OUT through a transmission gate of standard-threshold devices (nfet_01v8 W 4, pfet_01v8 W 8, both L 0.15) onto the 2 pF ADC capacitor. At ss_cold the PMOS is off near mid-rail and the NMOS has little drive left at 1.71 V, so the capacitor crept 38 mV over the 22 ns tracking window and the ADC words lagged OUT by about a period. The whole-channel run at ss_cold counted 25 range errors (sign-off run of the schematic). The switch is now nfet_01v8_lvt W 10 L 0.15 with pfet_01v8_lvt W 24 L 0.35, the sizes of the hold switches, and the next sign-off run gave 0 range errors at every corner. The range-1 INL at ss_hot and ss_cold (18.8% and 5.8%) did not change with the switch, so it belongs to the channel.
