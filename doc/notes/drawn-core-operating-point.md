# Whole-macro operating point with the drawn bias core

## Failure

With the bias core extracted from its drawing, the codes bench at ss_cold stopped before its first time step: "Transient op failed, timestep too small", after dynamic and true gmin stepping had both failed (the clean-clone run of .ci/run that first used the drawn core). The solver reported a singular matrix at joints of RB (net_31_163_81, net_21_184_685), and, once those were set, at the joints of the op-amp's 110 kohm reference resistor, which the drawing builds from eight series segments where the schematic has one device, and then at the op-amp's tail. The same deck on the schematic core had solved at every corner. The extraction keeps no schematic name for a joint inside a series string, because the comparison merges the string into one device, so the decks could not set those nodes.

## Fix

The drawing labels the sixteen joints of RB (rb01 to rb16, the schematic's names) and the seven joints of the reference resistor (opres1 to opres7) on their Metal3 tracks, so the extraction keeps the names. The whole-macro decks and fs_trim set the RB joints at their share of VREF, the reference resistor's joints at their share of VDDA less one VSG, and the op-amp's inner nodes (reference, tail, mirror loads, enable) near their operating point; ngspice leaves out a nodeset on a node that a netlist lacks, so the schematic decks run unchanged. The operating point of the ss_cold codes deck then converges after dynamic gmin stepping (45 s of CPU).
