Preamp class-AB output and the supply
=====================================

A class-AB output was built in a scratch netlist of the preamp: a low-threshold PMOS output on its
own gate GP, the NMOS output on GN with both Miller capacitors, a 90 uA source into GP, and a
floating pair (NMOS and PMOS) between GP and GN whose gates come from diode stacks that copy the
output devices, so the quiescent current is set by a translinear loop. With a 0.35 um PMOS it biased
as planned (0.51 mA in the PMOS, 0.59 mA in the NMOS at tt, 0.29 and 0.36 mA at ss_cold) and the
preamp_loop bench gave 72.3 deg at tt.

The coupling from VDD to PRE at 37 MHz rose from 0.0067 to 0.043 and to OUT9 from 0.011 to 0.067
(preamp_supply bench, tt, schematic). GP follows VDD only through the floating pair, whose PMOS sits
on a VDD-referred gate while the NMOS passes the ripple that GN takes from PRE through the Miller
capacitors, and the output PMOS adds its own output conductance (0.27 mS against a transconductance
of 5.3 mS). A 10 pF capacitor from GP to VDD brought PRE only to 0.036. A 1 um PMOS of 600 um gave
0.025, and a 2 um PMOS of 1000 um at 0.2 mA gave 0.012 at PRE and 0.017 at OUT9, but its 16 pF gate
could not follow a 4 pC charge. PRE then dipped 71 mV in the first 2 ns while the NMOS turned off
and the PMOS had not yet turned on, and the 4 pC peak fell 1.8% below four times the 1 pC peak
(preamp_lin bench, tt, schematic, scratch netlist).

The output therefore stays class A. A gate that carries the pulse can't also follow VDD at 37 MHz
with the floating pair's current, so a class-AB output would need either a far larger floating
current or a supply for the output stage that does not carry the aggressor.
