Preamp margin with the wide input device
========================================

With M1 at 680 um and the Miller capacitors scaled to 56 um, the preamp_loop bench gave 59.0 deg
at tt (schematic). A scratch copy of that bench showed that lowering the crossover lost phase
from the feedback zero of Rf and Cf faster than it gained any from the higher poles, and that the
wider input device cost about 3 deg at a fixed crossover. At 48 um the margin was 62.6 deg at tt
but 59.9 deg at ss_cold. The Miller capacitors are now 46 um, which gives 60.5 to 64.0 deg over the
four corners (schematic, preamp_loop bench). The OUT9 gain rose to 1.72 V/pC at tt from 1.65.
