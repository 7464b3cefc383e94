# Switch driver: on level set by a clamp

## Failure

The first driver pulled the on gate down through a PMOS clamp whose gate sat on VLOW, so the on
level was VLOW plus a PMOS threshold. A device that sets a level by turning itself off reaches it
slowly and holds it weakly. In the whole-macro step at ss_hot the MSB on gate stopped at 1.19 V
0.7 ns after CKA fell, bounced to 1.29 V as the other gate rose, and reached 0.94 V only 3.7 ns
after the edge. Every on unit's common node followed it, and Vdiff overshot by 68 mV (22 LSB).
At later CKA edges with the code held the on gate still moved by 5 to 10 mV, which moved Vdiff
by up to 0.8 LSB, so settle read 17.96 ns. The stacked thresholds also put the common node at
2.31 V at ss, -40 C and 3.0 V, against 1.9 V of headroom.

## Fix

The on level is now VSSA through an NMOS, so the on gate settles with an on-resistance and the
common node sits one switch VSG above VSSA (1.07 V at ss_hot, 1.0 to 1.09 V over the corners in
the driver bench). The reduced swing moved to the off level: an NMOS with its gate at VDDA passes
VOFF, a rail near 1.2 to 1.4 V from its own follower (cells/voff_buffer.spice), which only has to
hold an off switch below its threshold. VLOW, the bleed, the clamp mirror and the level detectors
are gone, and the driver went from 47 to 27 transistors. In the step bench at ss_hot the driver
takes 0.38 ns and settle reads 3.15 ns.
