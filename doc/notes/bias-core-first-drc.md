# Bias core: the first DRC run of the drawing

## Failure

The first drawing of the bias core (layout/bias_core.py) failed two rules of the kit's KLayout deck (signoff run signoff/daptrim_bias.toml --only drc,lvs). M1.d, the 0.09 um2 minimum Metal1 area, failed at 40 places: the 0.29 um Metal1 squares under the gate contacts' Via1, which stand alone beside the fingers. MIM.g, at most 5625 um2 of MIM in one device, failed on VBC's 10 pF decoupling, drawn as one 81.6 um square (6659 um2).

## Fix

The Metal1 pads under every Via1 are 0.31 um square (0.096 um2). The decoupling is two 57.7 um MIM squares in parallel, in the schematic as in the drawing, for the same 6659 um2. The next run was DRC clean and matched in LVS.
