# Logic: wire load on a floating net

## Failure

The first converted netlist had 27 wire-load capacitors, two of them (code_3 and code_7) on nets that no cell touches. A node joined only by a capacitor has no DC path, so the operating point of any deck that includes the logic can fail or come out singular.

## Cause

After mapping, bits 3 and 7 of the input register drive THL7 and THM7 directly, because a nibble above 7 is just its top bit. Yosys keeps the register's name on two leftover wires that nothing connects to, and the converter put a load on every named net that was not a port.

## Fix

Wire loads now go only on inner nets that at least one cell pin uses. The synthesised logic has 25 such nets.
