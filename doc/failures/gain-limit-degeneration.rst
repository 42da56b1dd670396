Series limit degenerates the second stage
=========================================

The clamp now caps the second-stage current with an NMOS in series with the source of the second-stage device, and a follower from VDD holds the output at the knee.
With the limit device at W = 260 um and L = 0.5 um it sat in triode with only 9.5 mS of conductance, which halved the effective second-stage transconductance, and the scratch loop run at tt gave 28.8 dB of DC loop gain for gain 9.
A first attempt at W = 1200 um failed to netlist into the model bins ("could not find a valid modelname"), so the device is W = 600 um at L = 0.25 um, which brings its conductance near 15 mS.
Together with a longer pair (L = 1 um) and mirror (L = 2 um), the gain_loop run at tt then gave 37.4 dB (gain 9), 47.6 dB (gain 3) and 55.5 dB (gain 1), from the schematic.
