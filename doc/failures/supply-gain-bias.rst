Gain-stage bias lines on the supply
===================================

Once the preamp was mended, the bias cell and the gain core each put about 0.013 of VDD on OUT9 at
37 MHz (scratch AC deck, schematic, tt), against 0.02 for both together. The PMOS mirrors of the bias
cell carry the ripple into IB9, IB3 and IB1, and the 10 uA diode in each stage passed it on to PBIAS
and PTAIL. Those two lines track VDD only to 98 %, and they feed the second-stage sources and the tails
of all three stages, whose loops have no gain left at 37 MHz.

The gain core now holds each IB pin with 5 pF to VSS, a pole near 3 MHz on the 10 uA diode, and PBIAS
and PTAIL with 10 pF each to VDD. The bias share fell to 0.0002 and the gain-core share to 0.005 of VDD
(same deck), and the gain_loop bench gives 73.4 deg at tt (schematic).
