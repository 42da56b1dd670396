Bias amplifier headroom, attempt 1
==================================

What was changed
----------------

In a copy of the bias cell the bandgap amplifier's NMOS pair and tail were replaced with a single stage on a low-threshold PMOS pair with an NMOS mirror load, so that the tail hangs from VDD and the pair's common mode (the pnp nodes) no longer sets its headroom.

Figures
-------

Every device of the amplifier kept its 0.1 V above V_DSAT at the sign-off and crossing corners, but V_X1 fell by 7 to 48 mV. Larger and longer devices brought the amplifier's input offset down to 0.1 to 1.7 mV, which still moves V_X1 by up to 10 mV (scratch operating-point deck of the bias cell with the start-up bench's loads, schematic).

Analysis
--------

The output has to sit at the gate level of the branch sources (0.35 to 0.57 V) while the mirror diode sits at 0.43 to 0.72 V, and a single stage of about 40 dB settles with millivolts between its inputs. One millivolt there moves V_X1 by 6 mV. The failure note Bias amplifier headroom gives the detail.
