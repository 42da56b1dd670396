Class-AB preamp output, attempt 3
=================================

What was changed
----------------

The best floating-pair output of attempt 2 was drawn into the preamp schematic: a 1000 um low-threshold PMOS at 0.48 mA under a 600 um cascode on PBC, a 200 um NMOS at 0.56 mA on GN with both Miller capacitors, 2 um floating devices carrying the 90 uA of MPT, their gates from two-diode copies fed with 20 uA through 200 kohm, and 20 pF from GP to VDD.

Figures
-------

At the four sign-off corners it kept every met row that it was run on (preamp_linearity -0.13 to +0.24%, preamp_stability 71.3 to 73.5 deg, enc within 16 e of the class A, pk_spread 0.16 to 0.55%; extracted gain core, preamp schematic), and OUT9/VDD at 37 MHz fell from 0.0144 to 0.0184 to 0.0131 to 0.0141. At the crossing corners its 4 pC PRE peak fell 1.43% (ff_hot_low) and 1.77% (ss_hot_rc_low) below proportional against +-0.9% (preamp_lin through tools/crossings.toml), and the worst of five phases of the range-1 INL at tt rose from 0.687 to 0.795% (make inl-phases).

Analysis
--------

The output that meets the supply coupling misses linearity at two crossings, where the class A meets it, and worsens the INL, which is already the binding row. The class-A output therefore stays. A class-AB output would need either a far larger floating current or an output-stage supply that does not carry the aggressor. The failure note Preamp class-AB output at the crossing corners gives the runs.
