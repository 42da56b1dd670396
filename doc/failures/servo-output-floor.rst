Servo output floor at ss_cold
=============================

At ss_cold the servo left PRE 125 mV above V_BL. The servo PMOS had its well on VDD and a 16 kohm
(18 kohm at the high resistor corner) degeneration, so it needed its gate below 0.52 V, which is under the
output floor of the integrator amplifier. The servo PMOS now sits in its own well on its source, is 40 um
wide, and its degeneration is 13 kohm, so the gate stays above the floor at 30 uA.
The floor still limits the integrator gain at 10 uA leakage at ss_cold, where the amplifier's output
device is at the edge of saturation and the PRE baseline moves 12 mV over the leakage range
(scratch operating points, ss_cold). This is not yet mended.
The integrator was later rebuilt as a folded cascode with a low-threshold PMOS pair, which removed this floor (see Servo integrator gain and offset).
