# VDDD ramped and removed before the power-on reset

## Failure

The two supply-order cases of the startup bench, run on the whole macro before the power-on
reset was added, show the state that the reset is meant to remove.

| case | tt | ss_hot |
|---|---|---|
| c, VDDD ramping with VDDA up | settles 0.287 us after VDDD passes 90%, peak 0.503 V | stops with "timestep too small" at 0.777 us, VDDD at 0.84 V |
| d, VDDD removed, VDDA's current 2 us later | 4.94 mA | 4.45 mA |

## Cause

With VDDD at 0 V both input devices of every level shifter are off, so each shifter holds
whatever state it has. In case c the operating point puts the EN shifter high (ENA 2.82 V at
ss_hot), so the bias runs and the outputs sit at code 255 before VDDD has risen, and it puts
the clock shifter high, so CKA is high and every master's write is open with both data lines
low. Both master nodes then sit near 0.17 V, balanced. The run at ss_hot stops just as VDDD
reaches the shifters' threshold, where all 30 masters would decide together, which looks like
the balanced latches of the VDDA ramp again; no probe has shown it yet. In case d the shifters hold ENA high and the clock
high once VDDD is gone, so the macro keeps its full current.

## State

No change was tried in the cells here: the power-on reset, built in its own worktree, holds ENA
low and every driver latch at code 0 while VDDD is too low for the shifters. The supply_loss
row (vddd_loss_current) and case c in doc/supply_order.md are to be run again once it is in.
