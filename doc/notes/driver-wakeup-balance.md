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

## Fix

Each master has a power-up preset: an NMOS gate capacitor of 3u/1u from master_q to VSSA and a
PMOS one from master_qb to VDDA. As VDDA ramps they pull master_qb up with it and hold master_q
down, so every master wakes at code 0 with its keepers balanced, and the slaves follow it rail to
rail without a crowbar. The capacitors load the master, so its write pair and tail were doubled
(2u and 4u). With the old 1u write the master was still moving when CKA fell at ss, -40 C, and
VOFF sagged by 0.67 V in the driver bench; with the doubled write it sags by 15 mV there.

The preset is a narrow fix for a simulation of 30 identical latches, and its size was found by
trial. With 2u capacitors and the doubled write the ramp still stopped at ff_cold, and with 4u
capacitors it stopped at ss_cold. With 3u it runs at all four corners in 70 to 78 s of CPU, and
the output rests at code 0 until the first falling clock edge writes the drivers.
