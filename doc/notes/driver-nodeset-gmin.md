# Switch driver: latch state lost in a static operating point

## Failure

Static benches hold each code with nodesets on the driver latches and solve an operating point. With a unit cell on the driver at ss and -40 C, ngspice's first Newton solve did not converge, it fell back to gmin stepping, and gmin stepping drops the nodesets. The master then settled at its balanced point (both sides near 1.11 V), and the slave and outputs followed. At tt with only the master and slave nodes set, the same fallback once landed in the opposite state, which would read as a wrong code rather than a failed point.

## Fix

Nodeset every driver node whose level is known from the state, and the unit cell's common and source nodes, so that the first Newton solve converges. With CKA held low, the nodes below (seen from a driver instance `xdrv` and its unit cell `xcell`) converged directly at all four corners in both states, without gmin stepping:

| node | D = 1 | D = 0 |
|---|---|---|
| xdrv.master_q, xdrv.slave_q | VDDA | 0 |
| xdrv.master_qb, xdrv.slave_qb | 0 | VDDA |
| SWP | 0.6 | VDDA |
| SWN | VDDA | 0.6 |
| xdrv.swp_low | VDDA | 0 |
| xdrv.swn_low | 0 | VDDA |
| xdrv.swp_clamp | 0.6 | 0.3 |
| xdrv.swn_clamp | 0.3 | 0.6 |
| xdrv.clock_b | VDDA | VDDA |
| xdrv.clock_late | 0 | 0 |
| xcell.com (each unit) | 1.7 | 1.7 |
| xcell.src (each unit) | 2.5 | 2.5 |

The master holds the state, so the check after the solve reads `master_q` and `master_qb`. They settle within 1 uV of the rails. A solve that needed gmin stepping ("Starting dynamic gmin stepping" in the log) must be treated as failed even when the check passes. Note that the static low level is set by leakage alone (about 0.35 V at tt, 0.39 V at ss and -40 C, 0.53 V at ff and -40 C), well below the 0.8 V to 0.95 V seen half a period after a transition.
