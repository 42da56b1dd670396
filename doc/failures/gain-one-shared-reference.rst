Gain-1 reference moved by the overloaded gain-3 stage
=====================================================

The gain-1 stage's 4 pC peak at A1 fell 1.4% below what a linear response to its own input predicted, and the loss set in only between 2 and 3 pC. The gain-1 pair takes its reference from V_X3, which it shares with the gain-3 pair, and only these two gates and the tap's filter sit on that node. V_X3 rose by 0.6 mV at 2 pC, 2.8 mV at 3 pC and 4.9 mV at 4 pC and stayed there through the range-1 peak, and A1 repeats that step 2.75 times (13 mV of 757 mV at 4 pC). The step starts where the gain-3 stage passes its full scale of 1.33 pC, so it is the gate charge of the gain-3 pair as that pair is steered to one side. The tap holds about 20 pF behind a resistor of several hundred kohm, so nothing restores it within a pulse.

Doubling the gain-1 tail current with the pair at half its width, so at about the same transconductance, did not change the compression (-1.71% against -1.70% from 1.2 to 4 pC at A1), which rules out the gain-1 pair's own range. A linear response fitted to the 0.5 pC pulse predicts A1 from each pulse's own PRE within 0.15% up to 2 pC, so the shape of PRE accounts for only 0.18% at 4 pC.

The channel's top level now adds 66 pF of MIM (33 units of 30 um by 30 um) on V_X3. The step at 4 pC fell to 1.3 mV, the gain-1 stage's loss against the linear response to 0.24% and its compression from 1.2 to 4 pC to 0.52% (scratch inl runs with internal nodes, tt, schematic gain core). The cause itself, a shared reference between a stage that overloads and one that must stay linear, would be removed by giving the gain-1 pair a tap of its own inside the gain core.
