# Switch driver: both output devices on at once

## Failure

In the first cut of the VSSA-and-VOFF driver the slave latch's pull-ups and pull-downs were about
equal, so slave_q and slave_qb crossed near mid-rail and were both well above threshold for a
moment at every capture. Each output's VOFF pass device (gate on the opposite slave output) was
then still on while its pull-down came on, and current ran from VOFF straight to VSSA in every
driver that changed. In the driver bench (30 drivers flipping together) VOFF sagged by 786 mV at
ss_hot and 588 mV at ff_cold against the 0.4 V budget, which left the off switches only about
0.1 V below threshold during the step.

## Fix

The slave's pull-downs were made about three times stronger than its pull-ups (3u + 4u NMOS
stacks against 3u + 3u PMOS stacks), so the falling slave output leads and the two are never
high together. Each pass device is then off before its pull-down turns on. With the same bench
VOFF sags 42 mV at ss_hot and 346 mV at ff_cold, and the driver delay grew from 0.31 ns to
0.39 ns at ss_hot.
