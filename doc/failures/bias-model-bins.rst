Start-up pull-up outside the model bins
=======================================

The start-up pull-up was first a pfet_01v8 of W = 0.42 um and L = 20 um. At the ss corner the kit's model
bin for that size stops the simulation with a negative Pclm. It is now W = 1 um and L = 8 um (about 2 uA),
which every corner accepts. The fault was seen in a scratch operating point at ss, 1.71 V, 0 C.
