# Whole-macro operating point

## Failure

The first clocked run of the whole macro at tt stopped before time zero. ngspice tried dynamic
gmin stepping, true gmin stepping, source stepping and the transient operating point in turn,
spent about ten minutes of CPU and ended with "timestep too small" and NaN on every node. With EN
high, the logic's synchroniser and register flops and the 30 driver latches are bistable stages
whose states hang on each other, and Newton found no way through them.

The decks then skipped the operating point and started from zero state (`uic`) with the supplies
up, waiting 1 us for the bias before the first clock. That cost about 100 clock periods of
simulation in every deck, and at ss_hot the codes bench stopped at 0.125 ps with "timestep too
small" on VDDA.

## Fix

The decks solve an operating point with the clock low. Initial conditions hold the two
synchroniser flops in reset (their slave node `net5` low), which resets the register, and hold
every driver master at code 0. Everything else then has one solution. Nodesets put the bias loop
near its balanced point (DRIVE 2.35 V, RB top 1.2 V, VBP VDDA - 1.1 V, VBC VDDA - 1.7 V, VOFF
1.3 V).

With those alone the solve still failed at ss, -40 C: dynamic and true gmin stepping and source
stepping all gave up after about a minute. Holding VBP and VBC by initial conditions made it
converge, but the bias then took 150 to 220 ns to settle to 0.1 LSB after release. Nodesets on
the common and source nodes of all 255 units (1.05 V and VDDA - 0.8 V) made the free solve
converge at every corner in 15 to 25 s, so that is what the decks use. The first clock edge now
comes 10 ns after the start, and a clocked cycle of the whole macro costs about 10 s of CPU.
