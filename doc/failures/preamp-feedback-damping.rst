Preamp feedback capacitor for two equal poles
=============================================

With Cf chosen so that Rf Cf = 40 ns, the PRE pulse peaked at 0.30 V/pC instead of about 0.19 V/pC,
because the closed loop then has complex poles. For a single-pole amplifier the closed loop is
Rf / (1 + s Rf Cf + s^2 Rf (Cdet + Cf) / wu), so two equal poles at tau need Rf Cf = 2 tau.
Cf is now 3.9 pF and the Miller capacitors were set for a 40 ns peak, giving 0.195 V/pC at 41 ns
(scratch transient, tt, 1 pC in 1 ns).
