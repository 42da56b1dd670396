Supply aggressor, attempt 2
===========================

The preamp output became a class-A stage with its PMOS source gate filtered to VDD, its fold cascode gate was referenced to VDD and the input got an NMOS cascode, and the gain core's bias lines got bypass capacitors (PMOS lines to VDD, NMOS lines to VSS). The AC coupling from VDD to OUT9 fell to 0.005 to 0.013 over the four corners. The aggressor bench (schematic, tt) gave 32,189 e. The remaining error follows VDD at the flip instant, so it enters through the track-and-hold, the output buffer and VREF.
