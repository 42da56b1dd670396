Settle bench after the range hold-off change
=============================================

Once an exceeded range stayed out for three more decisions, the settle bench at tt (schematic) stayed in range 2 from sample 2 to sample 6. Its select-delay measure looked for SEL1 rising after the third edge, found nothing, and left the settling row unmeasured.

The comparator inputs now let the hold-off after reset run out, then exceed gain 9 at the fifth edge and gain 3 at the sixth. The samples read ranges 2, 2, 0, 1, 2, 2, 2, and the select delay is taken at the sixth edge, where SEL1 rises. The filter levels that samples 2 to 6 read are held for at least 65 ns, so the gain check compares OUT with a settled node.
