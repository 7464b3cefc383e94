# Switch driver: balanced latches at power-up

## Failure

In the supply-ramp case of the startup bench the simulation stopped with "timestep too small"
while VDDA was still low: at 354 ns and 1.17 V at tt, 414 ns and 1.24 V at ss_cold, 322 ns and
1.16 V at ff_cold. With the clock low every driver master holds, and all 30 masters are identical
and balanced, so as VDDA rose they sat at their metastable point. A run with 0.05 ns steps at
ff_cold got through and showed what happens there. With the masters still undecided near
VDDA = 1.2 V, the transparent slaves draw a crowbar current through their write stacks (VDDA
current rising from 0.11 to 0.7 mA over 15 ns), and then all 30 slaves flip together and kick
their masters along through the write devices' gates. The time step collapses at that event.

Tighter tolerances, a 2 ns or a 10 ns step limit, a larger gmin, rshunt, trapezoidal and
first-order integration all stopped at the same point at ff_cold. Keeper pull-ups skewed by a
fifth, and then by two times with the opposite pull-down half again as wide, got tt through but
not the cold corners, because a keeper that long has no gain at VDDA = 1.2 V.

## What was tried

Tighter tolerances, a 2 ns or a 10 ns step limit, a larger gmin, rshunt, trapezoidal and
first-order integration all stopped at the same point at ff_cold. A master keeper pull-up a fifth
wider than its twin got tt and ss_hot through, and it stays in the cell, but not the cold
corners. Power-up preset capacitors on the master nodes (MOS gate capacitors pulling master_qb up
with VDDA and holding master_q down), with the master write doubled to carry them, got all four
corners of the ramp case through with 3u capacitors, but not with 2u (ff_cold) or 4u (ss_cold).
In the whole configuration the same driver then hung the trim-code-0 deck of fs_trim at tt for
over 20 minutes, stopped the codes walk at ff_cold with "timestep too small", and sagged VOFF by
0.91 V at tt in the driver bench, so it was taken out again.

## Fix

The power-on reset now holds every driver latch at code 0 while VDDA is below its release level or VDDD is absent, and for 0.3 to 0.7 us after both are good. RSTA holds clock_late low, so the master's write is shut, and one 0.5u/0.45u NMOS on master_q and one on slave_q flip the keepers (each adds about 0.4 fF to its node). RSTA follows VDDA from 0.3 to 0.6 V of VDDA, below every switch threshold, so no latch has gain before it is held, and the 30 latches never decide together. The master keeper skew stays.

## State

The supply-ramp case of the startup bench now runs through at ss_cold and ff_cold. In it RSTA stays within 10% of VDDA from 0.89 V (ss_cold) and 0.76 V (ff_cold) of the 1 us ramp, and within 4 mV of it from 1 V on, where the latches used to decide. RSTA falls and ENA rises at 2.00 us (ss_cold) and 1.31 us (ff_cold), the bias starts and the outputs settle at code 0. The deck's five clock cycles end at 0.9 us, before the release, and CKA stays parked while ENA is low, so code 255 is never written and the case reports no figure until it clocks throughout.
