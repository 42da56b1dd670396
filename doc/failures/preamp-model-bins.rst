Preamp devices outside the model bins
=====================================

Three first sizes had no valid kit model: pfet_01v8_lvt at L = 0.15 um (the shortest low-threshold PMOS
is 0.35 um), nfet_01v8 at W = 2 um per finger and L = 1 um (negative Dsub at every corner), and a
pfet_01v8 of W = 1100 um in one instance. The output PMOS and its class-AB replica are now 0.35 um long,
the 1 um NMOS mirrors use one finger, and the 4.2 mA source is two instances of 440 um.
The faults were seen in scratch transient runs of the preamp at tt.
