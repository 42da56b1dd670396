Bias amplifier headroom
=======================

The bandgap amplifier's NMOS pair and tail had 0.02 to 0.05 V above V_DSAT at ss_cold, and both amplifier tails were in triode at 85 C and 1.71 V. Three bandgap amplifiers were tried in a copy of the cell, in a scratch operating-point deck and a scratch loop-gain deck of the bias cell at the sign-off and crossing corners (schematic).

A single stage with a low-threshold PMOS pair and an NMOS mirror load gave every device its margin, but V_X1 fell by 7 to 48 mV. Its output has to sit at the gate level of the branch sources (0.35 to 0.57 V), while the mirror diode sits at 0.43 to 0.72 V, and the stage has only about 40 dB of gain, so it settles with 1 to 7 mV between its inputs. One millivolt there moves V_X1 by 6 mV. Larger and longer devices brought the offset down to 0.1 to 1.7 mV, still too much.

A second stage whose device is two fingers of the mirror device removes the offset, but the first try was unstable (phase margin -55 to -65 deg) and a 5.4 pF Miller capacitor alone gave 38 to 42 deg. The 80/2 PMOS pair loaded the pnp nodes with its gate capacitance, and the 4 um long mirror loaded the first-stage output. With the pair at 40/1, the mirror 2 um long and two ladder units in series with the Miller capacitor move its zero into the left half plane, gave 71 to 72 deg at the seven corners, and every amplifier device kept at least 0.108 V above V_DSAT there.

That first compensation (one MIM unit of CG to VDD, three of CGC and two ladder units) raised the supply coupling at 37 MHz. BG_G carried 0.975 of the VDD ripple at tt instead of 0.993, V_BL about nine times its earlier ripple (50 against 5.7 uV/V), VREF 1.47 % instead of 1.35 %, and the model bench gave supply_error_e = 632.7 e at tt against 629.3 e. At that frequency the Miller path and the second stage pull BG_G towards VSS, and one unit of CG was too small to hold it to VDD. Four units of CG alone restored the tracking but took the phase margin down to 54 to 56 deg, because CG loads the second stage and lowers its pole. With CG and CGC at eight units each and four ladder units the loop had 78 to 80 deg at the seven corners, and CC at the VREF follower gate went from five units to seven, because most of the VREF ripple came from that node. The gate drive of the branch sources still moves by 2.6 to 4.9 % of the VDD ripple against 0.4 to 2.6 % with the earlier amplifier ("Headroom at ss_cold", Bias).

The aggressor row stayed above the figure of the earlier amplifiers at tt (extracted gain core): 4187 e with the last compensation, 4256 e with the first one and 3911 e with the earlier amplifiers. Below its crossover the Miller path ties BG_G to the VSS-referenced input of the second stage, so the taps carry 15.8 mV/V of supply ripple at 100 kHz against 0.34 mV/V with the earlier amplifier, whose PMOS load referenced its output to VDD. Larger capacitors only move this band, and a second stage or compensation referenced to VDD is still needed to remove it.

The cell therefore keeps its earlier amplifiers, and the headroom miss stays listed. A second stage referenced to VDD, or a folded first stage whose output sits near VDD, is the route left.
