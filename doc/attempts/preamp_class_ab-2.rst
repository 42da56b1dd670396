Class-AB preamp output, attempt 2
=================================

What was changed
----------------

A second scratch netlist put the low-threshold PMOS output under a PMOS cascode on PBC and made the pair floating (a PMOS from GP to GN and an NMOS from GN to GP) carrying the 90 uA of MPT into MNY, with the pair's gates from two-diode copies fed with 20 uA through 200 kohm filters, so that the loop sets the PMOS source-gate voltage. A MIM capacitor held GP to VDD, and its value, the floating device length and the cascode were varied.

Figures
-------

With 2 um floating devices and the cascode the coupling from VDD at 37 MHz was 0.0028 at PRE and 0.0038 at OUT9, against 0.0024 and 0.0045 for the class A (AC deck with the preamp_supply circuit, tt, schematic, 260 um PMOS at 0.35 mA and 10 pF on GP). With 3 pF or less on GP the 4 pC PRE peak fell 1.3 to 2.1% below four times the 1 pC peak at tt, and with more capacitance the deviation followed the capacitor (-0.50% at 10 pF, +0.21% at 20 pF, +0.54% at 39 pF, -1.64% at 1 nF), against +-0.9% (preamp_lin bench, tt, schematic).

Analysis
--------

A fast gate compresses the pulse and a slow one makes the deviation a function of the gate capacitor, so the linearity of the class-AB output rests on an untrimmed MIM value. The failure note Preamp class-AB output with a floating pair gives the detail.
