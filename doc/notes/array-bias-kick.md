# Current array: a full-scale step kicked VBP

## Failure

With the gate lines grouped (note on the gate lines' coupling), model_fs at tt read the
transistors' full scale 0.31% above the model, 0.80151 V against 0.79902 V, where the schematic
array had read 0.0918%. Code 255 alone was high: OUTP read 0.4033 V 6 ns after the write of
code 255, and code 0's OUTN read 0.4002 V as on the schematic. Holding code 255 for 300 ns in
the same deck showed VBP 1.7 mV low after the write, recovering over about 100 ns, with OUTP
falling from 0.4033 V to 0.4001 V. Every row kept its SWP lines in the lower half of its tracks,
and in the extraction the SWP lines coupled 117 fF to VBP against 66 fF for the SWN lines, so a
full-scale step, which moves the two sets in opposite directions, left about 51 fC on VBP.

## Fix

Every other block row now trades the halves, SWN lines low and SWP lines high, so each cell has
two rows of each. The extraction then reads 90.5 fF from the SWP lines to VBP and 92.7 fF from
the SWN lines, and 31.5 fF and 28.2 fF to VBC.
