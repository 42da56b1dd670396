Preamp closed-loop poles split
==============================

The preamp's closed loop is Rf / (1 + s Rf Cf + s^2 Rf (Cdet + Cf) / wu), and two equal poles need
the loop's unity-gain frequency wu to match Rf Cf. The Miller capacitors had been trimmed for the
peak time and gain rather than for equal poles, and the faster mirror and fold made wu higher still.
The poles then split into a slow one near 70 ns and a fast one. After the charge the PRE pulse decayed
with an apparent time constant of 68 ns at tt and 91 ns at ss_hot between 200 and 300 ns, against
50 ns for two equal poles of 41.6 ns, and 2.5% and 6.5% of the peak were left at 300 ns (preamp_lin bench,
schematic, scratch netlist).

The Miller capacitors are now sized for equal poles at tt, which the bench checks by the fraction of
the peak left at 300 ns (1.45% for two poles of 41.6 ns). The tail that remains at the slow corners
follows Rf Cf, which moves from 64 to 106 ns over the sign-off corners because res_high_po and MIM
are untrimmed.
