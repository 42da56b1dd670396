Preamp class-AB output with a floating pair
===========================================

A second class-AB output was built in a scratch netlist of the preamp. A low-threshold PMOS output
on its own gate GP sits under a low-threshold PMOS cascode on PBC, and the NMOS output keeps GN and
both Miller capacitors. A floating pair (a PMOS from GP to GN and an NMOS from GN to GP) carries the
90 uA of MPT, which now feeds GP, into MNY. The pair's gates VBP and VBN come from two-diode copies of
the output device and the floating device, fed with 20 uA and filtered through 200 kohm to VDD and to
VSS, so the loop sets the PMOS source-gate voltage rather than its gate voltage. A MIM capacitor holds
GP to VDD. The figures come from the preamp_lin bench and from an AC deck with the circuit and
stimulus of the preamp_supply bench, both through a scratch configuration, on the schematic unless a
column names the extracted gain core.

Supply path
-----------

GP follows VDD while GN stays with PRE, so the drain-source voltages of the floating devices carry the
whole 37 MHz ripple. Their output conductance feeds GN, and the Miller capacitors hand that current to
PRE. With 0.5 um floating devices this was the largest path, and a 1 nF capacitor from GP to VDD did
not help (PRE 0.0103 of VDD at tt). The output PMOS's own output conductance was the next path.

.. list-table:: coupling from VDD at 37 MHz, tt, 260 um PMOS at 0.35 mA, 10 pF from GP to VDD
   :header-rows: 1

   * - Version
     - PRE / VDD
     - OUT9 / VDD
   * - floating devices 0.5 um, cascoded PMOS
     - 0.0064
     - 0.0065
   * - floating devices 1 um, cascoded PMOS
     - 0.0034
     - 0.0040
   * - floating devices 2 um, no cascode
     - 0.0070
     - 0.0122
   * - floating devices 2 um, cascoded PMOS
     - 0.0028
     - 0.0038
   * - class A (present preamp)
     - 0.0024
     - 0.0045

Linearity
---------

When GP followed the pair quickly (3 pF or less from GP to VDD, 1 um floating devices), the 4 pC PRE
peak fell 1.3 to 2.1% below four times the 1 pC peak at tt. This held for PMOS quiescent currents of
0.23 to 0.64 mA, output NMOS lengths of 0.15 and 0.5 um, with and without the cascode, and with a
mirror MNY four times wider. A larger capacitor on GP turned the deviation positive at tt (-0.50% at
10 pF, +0.21% at 20 pF, +0.54% at 39 pF), and 1 nF, which holds the PMOS at its 0.48 mA, gave -1.64%.
The class-A output gives +0.05% on the same bench. With a fast gate the class-AB output compresses,
and with a slow one its deviation follows the gate capacitor.

Headroom
--------

The copy stack on the VDD side puts the source-gate voltages of the output PMOS and of the floating
PMOS in series above its sink. With a 260 um output PMOS and the floating PMOS in the VDD well (body
effect), the sink's drain sat at 0.09 V at ss_cold and the PMOS quiescent current fell from 0.46 mA
at tt to 0.25 mA. A 1000 um output PMOS, with the floating PMOS and its copy in wells of their own, left the
sink 0.14 V above V_DSAT and the floating pair 0.23 and 0.26 V at ss_cold.

Result
------

The best version has a 1000 um output PMOS at 0.48 mA under a 600 um cascode, a 200 um output NMOS at
0.56 mA, 2 um floating devices and 20 pF from GP to VDD. Its whole output takes 0.61 mA against
0.89 mA for the class A, and the preamp_loop bench gives 72.6 deg at tt. The figures below compare it
with the class A on the same benches.

.. list-table::
   :header-rows: 1

   * - Corner
     - Output
     - PRE / VDD
     - OUT9 / VDD
     - PRE / VDD, extracted
     - OUT9 / VDD, extracted
     - PRE deviation
   * - tt
     - class AB
     - 0.0026
     - 0.0019
     - 0.0036
     - 0.0138
     - -0.16%
   * - tt
     - class A
     - 0.0024
     - 0.0045
     - 0.0033
     - 0.0167
     - +0.05%
   * - ss_hot
     - class AB
     - 0.0038
     - 0.0003
     - 0.0049
     - 0.0132
     - -0.15%
   * - ss_hot
     - class A
     - 0.0035
     - 0.0035
     - 0.0047
     - 0.0149
     - +0.01%
   * - ss_cold
     - class AB
     - 0.0046
     - 0.0026
     - 0.0058
     - 0.0140
     - +0.21%
   * - ss_cold
     - class A
     - 0.0027
     - 0.0017
     - 0.0039
     - 0.0144
     - -0.16%
   * - ff_cold
     - class AB
     - 0.0017
     - 0.0040
     - 0.0026
     - 0.0141
     - -0.48%
   * - ff_cold
     - class A
     - 0.0018
     - 0.0077
     - 0.0021
     - 0.0184
     - +0.36%

OUT9 takes less of the supply at every corner on the extracted core. PRE takes more at every corner on
the extracted core and at three corners on the schematic, OUT9 on the schematic core takes more at
ss_cold, and the deviation is larger at every corner. A higher quiescent current lowered the ss_cold coupling at PRE (0.0036 at 0.66 mA, schematic)
but moved the tt deviation to -0.59%. Long floating devices and the PMOS cascode are the parts that
a later class-AB attempt should keep. The best version was then drawn in the schematic and run on
every bench, and the note Preamp class-AB output at the crossing corners gives why it was taken back.
