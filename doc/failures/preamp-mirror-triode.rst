Preamp mirror output in triode
==============================

At 4 pC the input node falls 71 mV and the input device loses 2.2 mA, which the fold passes into
the mirror diode MNZ. The mirror output MNY stood at 92 uA on 1.1 kohm of degeneration, so at four
to six times that current its source rose 0.3 V while GN stayed near 0.84 V, and MNY went into
triode. It delivered 194 uA to GN instead of about 0.6 mA, the Miller integrator slowed, and PRE
peaked 5.6% below four times its 1 pC peak and 14.5 ns late (scratch transient of the front end
with the gain core at tt, schematic). The 1 pC pulse already lost a quarter of the mirror gain.

MNZ and MNY are now four times wider (128 and 32 um) with a quarter of the degeneration, so YS
stays well below GN during a pulse. The preamp_lin bench then gave a deviation of -0.75% and a
peak shift of 3.3 ns at tt (schematic, scratch netlist). The mirror's share of the OUT9 noise rose
from 0.10 to 0.13 mV (scratch .noise at tt).
