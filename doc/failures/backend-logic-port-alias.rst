Range logic ports sharing a net
===============================

The first netlist of range_select left its range1 and range0 ports unconnected. Yosys had merged range with the one-hot selects, because range0 equals sel3 and range1 equals sel1, and wrote them as assignments between ports.

A SPICE subcircuit cannot join two of its ports without an element, so the netlister had nothing to place on range1 and range0.

The synthesis script now splits the port nets and inserts sky130_fd_sc_hd__buf_2 cells for every such assignment, and the netlister stops with an error if two ports still share a net.
