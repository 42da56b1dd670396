ENC, attempt 2
==============

Every large current source of the preamp now takes its gate through 2 Mohm and 20 pF (a 40 us filter), the input device went from 170 to 680 um (gm about 50 mS) and the servo amplifier's currents were tripled with its degeneration cut by three. The enc bench (schematic) gave 3795 e at tt, 4315 e at ss_hot, 3700 e at ss_cold and 3566 e at ff_cold. The range-9 gain stage is now the largest source (0.59 mV of the 0.98 mV at OUT9 at tt, about 2200 e against its 1000 e budget), followed by the preamp (0.59 mV) and the servo (0.49 mV).
