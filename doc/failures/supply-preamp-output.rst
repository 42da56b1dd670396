Preamp output and fold on the supply
====================================

An AC run from VDD to OUT9 at 37 MHz (scratch deck with bias, front end, gain core and 0.5 pF hold
capacitors, schematic, tt) gave |OUT9/VDD| = 0.65, and 0.63 of it came from the preamp, where PRE moved
by 0.40 of VDD. The preamp loop crosses near 8.5 MHz, so it rejects nothing at 37 MHz. The Miller
capacitors held the gate of the class-AB pull-up MPO to PRE, which made MPO a diode from VDD to PRE,
and the floating class-AB pair tied the other gate to it as well. The fold added its own share. FOLD
sat a fixed voltage above VSS, because the cascode gate came from an NMOS diode, while the 4.2 mA
source MP0 has its gate and source on VDD, so the whole ripple appeared across MP0 and reached Z
through its output conductance and drain capacitance.

The output is now class A. MPO is a 1.1 mA source with its gate on PG, which is filtered to VDD, and
MNO is the only driven device, with both Miller capacitors on GN. The floating pair, its bias stack and
the GN sink were removed. The fold cascode gate PBC comes from a PMOS diode on VDD through 200 kohm
with 10 pF to VDD, so FOLD and the drain of MP0 follow VDD. The input device has an NMOS cascode MNK,
whose gate is a replica stack on VSS behind its own 200 kohm and 10 pF, so the drain of M1 stays put.
The Miller capacitors are 44 um and the crossover is 10.9 MHz. At 36 um the crossover rose to 16 MHz
and the pkratio bench gave 1.83 % at tt, with 3.08 % in one of ten mismatch samples, because the
faster PRE pulse shows the small bandwidth differences of the gain stages. At 49 um the spread was
0.58 % but the peak gain fell, and ENC rose by 1 % (scratch copies of the pkratio and enc decks, tt).

With these changes the preamp share at OUT9 fell to 0.006 of VDD at tt (same scratch deck). The
preamp_loop bench gives 76.0 deg, the enc bench 3833 e and the pkratio bench 0.62 % at tt (schematic).
