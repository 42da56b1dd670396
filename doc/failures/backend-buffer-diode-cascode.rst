Output buffer cascode on the diode side
=======================================

The first cascoded buffer had a low-threshold PMOS cascode under each input device, MC1 between M1 and the mirror diode and MC2 between M2 and STAGE1, both 60 um by 0.35 um with their gates at 0.77 of VREF. The settle bench gave a settling error of 0.215 % at ss_hot and 0.105 % at ss_cold against 0.1 % (schematic), and 0.145 % at ss_hot with 80 um cascodes. The worst sample was the upward step of range 1 from the park level.

In an upward step the flip takes the bottom plate of the hold capacitor from the level it sampled down to the park level of OUT, so SUM kicks down by about 0.3 V. In a scratch copy of the settle bench with internal nodes (ss_hot, schematic, sample 5), SUM fell to 0.43 V and the source of M1 followed it to 1.07 V, while MC1 held the drain of M1 near 1.0 V. M1 was left with 0.06 to 0.07 V across it and carried 122 to 128 uA in the first 2 ns after the flip, while M2 still carried 50 to 58 uA. With the buffer as built (MC2 alone, 80 um) the same sample had M1 at 188 uA and M2 at 43 uA 0.5 ns after the flip, and OUT was 249 mV from its final value at 2 ns instead of 339 mV.

M2 never sees this swing, because its gate sits on the filtered VREF. The cascode therefore stays on the output branch only, and M1 keeps its drain on the mirror diode. With MC2 alone the settling error at ss_hot is 0.064 % (settle, schematic).

The unequal drain voltages of M1 and M2 then left 22 mV of input offset at tt, which lifted the tail node by 16 mV and left the tail device 0.093 V above V_DSAT at ss_cold (operating point of the buffer_loop circuit, schematic). M2 is 1.2 times as wide as M1, which brings the offset to 8 mV and the tail margin to 0.105 V.

Two other changes were tried on the cascoded buffer and taken out. With the Miller capacitor moved from STAGE1 to the source of MC2, the phase margin rose by 7 to 10 degrees, but hold_gain at ff_cold fell to -0.322 % (buffer_loop and settle, cascodes on both sides, ideal gate voltage, schematic). A nulling resistor of 158 ohm at tt (res_high_po_5p73, 1.5 um) in series with CC gave back the 2 degrees of phase margin that MC2 costs, but it moved hold_gain at tt to -0.116 % and settling at ss_cold to 0.090 % (settle, schematic).
