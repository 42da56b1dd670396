Servo amplifier current
=======================

Once the preamp bias noise was filtered, the servo was the largest block at OUT9, with 0.82 mV
(schematic, scratch .noise of the enc deck at tt). Its amplifier noise reaches PRE unchanged below
the 25 kHz crossover, and with a tail of 0.55 uA the pair gm, the sinks and the degeneration all
set a high input noise. Every amplifier current is now three times larger and every degeneration
resistor three times smaller, so the voltage drops are unchanged, and CINT is 130 um to keep the
crossover. The sinks and the pair are also longer for their flicker noise, and RLP is 250 kohm
with 10 pF. The servo share fell to 0.49 mV, of which RDEG and MPS give 0.31 mV. The servo_loop
bench gave 65.4 to 66.3 deg and the baseline bench 0.15 to 0.18 mV (schematic, four corners).
