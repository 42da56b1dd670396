Class-AB preamp output, attempt 1
=================================

What was changed
----------------

A scratch netlist of the preamp (not committed) replaced the class-A PMOS source with a low-threshold PMOS output on its own gate GP, kept the NMOS output on GN with both Miller capacitors, fed GP from the 90 uA of MPT and set the quiescent current with a floating NMOS and PMOS pair whose gates came from diode stacks copying the output devices (a translinear loop).

Figures
-------

With a 0.35 um output PMOS it biased as planned (0.51 mA in the PMOS and 0.59 mA in the NMOS at tt) and preamp_loop gave 72.3 deg at tt. The coupling from VDD at 37 MHz rose from 0.0067 to 0.043 at PRE and from 0.011 to 0.067 at OUT9 (preamp_supply bench, tt, schematic). A 1 um PMOS of 600 um gave 0.025 at PRE. A 2 um PMOS of 1000 um at 0.2 mA gave 0.012 at PRE, but its 16 pF gate could not follow a 4 pC charge, and the 4 pC PRE peak fell 1.8% below four times the 1 pC peak against +-0.9% (preamp_lin bench, tt, schematic).

Analysis
--------

GP follows VDD only through the floating pair, so the 37 MHz supply ripple reaches PRE through the Miller capacitors, and a gate slow enough to block it cannot carry the pulse. The failure note Preamp class-AB output and the supply gives the detail.
