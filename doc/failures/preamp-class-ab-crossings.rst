Preamp class-AB output at the crossing corners
==============================================

The best floating-pair output of the scratch netlists was drawn into the preamp schematic, with a
netlist equal to the scratch one: a 1000 um low-threshold PMOS at 0.48 mA under a 600 um cascode on
PBC, a 200 um NMOS at 0.56 mA on GN with both Miller capacitors, 2 um floating devices carrying the
90 uA of MPT, their gates from two-diode copies fed with 20 uA through 200 kohm, and 20 pF from GP to
VDD. At the four sign-off corners it kept every met row that it was run on. At two crossing corners
of the specification's ranges its 4 pC PRE peak fell more than 0.9% below four times the 1 pC peak,
and one of them is ff_hot_low, where the class A meets the preamp_linearity limit. The schematic
therefore keeps the class-A output.

At the sign-off corners the class-AB figures were these, with the class A of the CI sign-off run
in parentheses (the supply coupling of the class A from preamp_supply runs of its netlist). All come
from the extracted gain core with the preamp from its schematic.

.. list-table::
   :header-rows: 1

   * - Corner
     - preamp_linearity
     - preamp_stability
     - enc
     - pk_spread
     - PRE / VDD
     - OUT9 / VDD
   * - tt
     - -0.13% (+0.11%)
     - 72.6 deg (71.3)
     - 3859 e (3844)
     - 0.16% (0.17%)
     - 0.0036 (0.0033)
     - 0.0138 (0.0167)
   * - ss_hot
     - -0.13% (+0.05%)
     - 73.5 deg (72.6)
     - 4324 e (4308)
     - 0.27% (0.33%)
     - 0.0049 (0.0047)
     - 0.0131 (0.0149)
   * - ss_cold
     - +0.24% (-0.10%)
     - 72.9 deg (72.5)
     - 3743 e (3741)
     - 0.52% (0.53%)
     - 0.0058 (0.0039)
     - 0.0140 (0.0144)
   * - ff_cold
     - -0.46% (+0.42%)
     - 71.3 deg (69.4)
     - 3628 e (3636)
     - 0.55% (0.56%)
     - 0.0026 (0.0021)
     - 0.0141 (0.0184)

The baseline, servo_stability and bias_startup figures did not move. At tt the channel bench gave
channel_charge 3.10% (4.43%), channel_ranges 0 and power 18.76 mW (19.26 mW), and the aggressor
bench 7365 e (7375 e).

At the crossing corners the figures come from the preamp_lin bench through the crossing
configuration, with the extracted gain core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Class AB
     - Class A
     - Peak shift, class AB
     - Peak shift, class A
   * - ff_hot_low (ff, 1.71 V, 85 C, R and C low)
     - -1.43%
     - +0.42%
     - 5.1 ns
     - 1.7 ns
   * - ss_hot_rc_low (ss, 1.71 V, 85 C, R and C low)
     - -1.77%
     - -1.29%
     - 5.3 ns
     - 3.7 ns
   * - ff_cold_rc_high (ff, 1.89 V, 0 C, R and C high)
     - -0.44%
     - +1.23%
     - 6.6 ns
     - 3.9 ns

The peak shift is the time of the 4 pC PRE peak less that of the 1 pC peak, each taken as the middle
of its 98% crossings. At the sign-off corners it was 3.8 to 5.0 ns against 1.8 to 3.8 ns for the
class A (4.1 against 2.7 ns at tt). The 4 pC pulse of the class-AB output rose more slowly than four
1 pC pulses (33% below them 10 ns into the pulse at ff_hot_low, against 23% for the class A), and its
peak came later at every corner. The deviation is largest at the two corners with low resistors and
capacitors, where the 1 pC peak comes 38 and 42 ns after the charge against 48 ns at tt.

Part of it is headroom at the peak. With 1.71 V and PRE at 1.18 V, the cascode on PBC sat 0.27 V
below its V_DSAT at ff_hot_low and 0.19 V at ss_hot_rc_low, while the output PMOS kept 0.23 and
0.21 V (scratch transient of 4 pC). A cascode gate of its own from a 2/1 um low-threshold PMOS diode
on 10 uA put both devices above V_DSAT at the peak, but moved ff_hot_low only to -1.20%. A 30 pF
capacitor on GP gave -1.38%, a PMOS copy of 18 um (lower quiescent current) -1.55%, and one of
40 um -1.30% (preamp_lin, ff_hot_low, scratch netlists). No single part moved the deviation by the
0.5% that ff_hot_low needs.

At the operating point every new device kept at least 0.14 V above V_DSAT at ss_cold, but the 20 uA
source MPSB of the NMOS copy had -0.0004 V at ss_hot_rc_low, where the bias currents are 1.86 times
their typical value.

A later class-AB output must hold the 4 pC rise at the fast passive corners, for example with a
floating-pair current that scales with the output's peak demand, and give MPSB room at
ss_hot_rc_low.

Sampling phase
--------------

The same class-AB schematic was run through make inl-phases on a scratch tree of the design as
signed off (tt, extracted gain core). Its range-1 INL at the five phases was 0.657, 0.057, 0.306,
0.476 and 0.795%, against 0.687, 0.141, 0.118, 0.197 and 0.486% for the class A on the same tree.
The later peak of the class-AB output raises the worst phase from 0.687 to 0.795%, which is the
second reason the class A stays.
