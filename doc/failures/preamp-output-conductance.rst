Preamp output source and the supply
===================================

With the wider fold cascode and a 6.3 mA fold source, the coupling from VDD to OUT9 at 37 MHz rose
at ff_cold from 0.0126 (first preamp) to 0.0168, above the 0.005 to 0.013 that the class-A output had
reached (preamp_supply bench, schematic). A scratch AC run showed PRE moving by 0.0067 of VDD while GN
moved less than before, so the current entered at PRE itself, through the output conductance of the
0.5 um pull-up source MPO, whose source sits on VDD and whose drain sits on the quiet PRE.

MPO is now 1 um long and 480 um wide, which halves its output conductance at the same current and
overdrive. Its channel-length modulation had been compressing the 4 pC peak, so with the longer
device the 6.3 mA fold source left PRE expanding by 1.5% at tt and 2.0% at ff_cold (preamp_lin
bench, schematic). The fold source went back to 4.2 mA and the Miller capacitors to 58 um, which gave
deviations of -0.17 to +0.37% over the four corners and OUT9 coupling of 0.0045 at tt and 0.0081 at
ff_cold (preamp_lin and preamp_supply benches, schematic).
