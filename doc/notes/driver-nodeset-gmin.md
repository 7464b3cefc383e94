# Switch driver: latch state lost in a static operating point

## Failure

Static benches hold each code with nodesets on the driver latches and solve an operating point. With a unit cell on the driver at ss and -40 C, ngspice's first Newton solve did not converge, it fell back to gmin stepping, and gmin stepping drops the nodesets. The master then settled at its balanced point (both sides near 1.11 V), and the slave and outputs followed. At tt with only the master and slave nodes set, the same fallback once landed in the opposite state, which would read as a wrong code rather than a failed point.

## Fix

Nodeset every driver node whose level is known from the state, and the unit cell's common and source nodes, so that the first Newton solve converges. With CKA held low, the nodes below (seen from a driver instance `xdrv` and its unit cell `xcell`) converged directly at all four corners in both states, without gmin stepping:

| node | D = 1 | D = 0 |
|---|---|---|
| xdrv.master_q, xdrv.slave_q | VDDA | 0 |
| xdrv.master_qb, xdrv.slave_qb | 0 | VDDA |
| SWP | 1.05 | VDDA |
| SWN | VDDA | 1.05 |
| xdrv.swp_clamp | 1.05 | 0.4 |
| xdrv.swn_clamp | 0.4 | 1.05 |
| xdrv.swp_mirror | 0.6 | 0 |
| xdrv.swn_mirror | 0 | 0.6 |
| xdrv.swp_low | VDDA - 0.2 | 0 |
| xdrv.swn_low | 0 | VDDA - 0.2 |
| xdrv.swp_stack | 0.17 | 0 |
| xdrv.swn_stack | 0 | 0.17 |
| xdrv.swp_head | VDDA - 0.1 | VDDA |
| xdrv.swn_head | VDDA | VDDA - 0.1 |
| xdrv.swp_fast | 0 | VDDA |
| xdrv.swn_fast | VDDA | 0 |
| xdrv.clock_b | VDDA | VDDA |
| xdrv.clock_late | 0 | 0 |
| xcell.com (each unit) | 1.7 | 1.7 |
| xcell.src (each unit) | 2.5 | 2.5 |

The levels of the low output follow the bleed and clamp mirror described in the note on the low level. With an earlier version of the fix (bleed without the mirror), a single driver on an MSB cell converged directly at tt and at ss, -40 C with these driver nodes set, but not at ff, -40 C. This has not been repeated for the final driver. Note that the whole analog part still falls back to gmin stepping at tt with this table, and every master then lands at 0 whatever the code. Leaving out the unit cells' nodesets does not change that, so the cause is still open.

The master holds the state, so the check after the solve reads `master_q` and `master_qb`. They settle within 1 uV of the rails. A solve that needed gmin stepping ("Starting dynamic gmin stepping" in the log) must be treated as failed even when the check passes. 

fs_trim no longer relies on nodesets to hold a latch. It solves the operating point with the clock high, where every master follows its data line, and writes codes 255 and 0 into the slaves on two falling clock edges, so a solve that needed gmin stepping still measures. The driver itself has since been rebuilt with its on level at VSSA.
