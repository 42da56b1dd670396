Bias ladder ratio across resistor corners
=========================================

The first ladder used 75 short unit resistors for the taps and one long resistor for the top segment.
With the high resistor corner the taps fell by about 22 % (V_BL 0.273 V instead of 0.332 V at 1.71 V),
because the end resistance of a short unit and the sheet resistance of a long strip do not move together.
The top segment is now 105 units identical to the tap units, so the whole divider is 180 equal units and
every tap is an exact fraction of VDD at every corner.
The fault was seen in a scratch operating point of the front end with the ss, res high header.
