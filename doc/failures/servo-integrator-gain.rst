Servo integrator gain and offset
================================

The first servo compared PRE with V_BL through PMOS followers and a degenerated NMOS pair with a
simple mirror load. Its gain was too low, and at ss_cold the PRE-side pair device was in triode, so
OUT9 moved 29.06 mV as leakage went from 10 nA to 10 uA (schematic, baseline bench at tt) and PRE
sat 6 to 8 mV above V_BL. The amplifier is now a folded cascode with a low-threshold PMOS pair that
takes PRE and V_BL directly, so the followers and their mismatch are gone.

The first folded cascode took its NMOS cascode gates from the IB diode. That left the fold nodes
near 0.16 V with the sinks at the edge of saturation, and PRE still moved 1.15 mV (schematic,
scratch operating point at tt). The cascode gates now have their own long diode, which holds the
fold nodes between 0.33 and 0.41 V, and the cascodes and mirror devices are long. OUT9 now moves
0.22 to 0.29 mV and PRE sits within 0.05 mV of V_BL at every corner (schematic, baseline bench).
