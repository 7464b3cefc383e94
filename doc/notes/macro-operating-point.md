# Whole-macro operating point does not converge with EN high

The first clocked run of the whole macro at tt stopped before time zero. ngspice tried dynamic
gmin stepping, true gmin stepping, source stepping and the transient operating point in turn,
spent about ten minutes of CPU and ended with "timestep too small" and NaN on every node.

The analog part alone and the logic alone both converge. Together, with EN high, the logic's
register and synchroniser flops, the 37 level shifters and the 30 driver latches form a chain of
bistable stages whose states all hang on each other, and Newton finds no way through them. With EN
low the logic is held in reset and the same netlist converges, but then the bias core is powered
down too. Nodesets on the synchroniser nets did not help.

The whole-macro decks now skip the operating point. They start from zero state (`tran ... uic`)
with the supplies and EN already up, wait 1 us with the clock stopped while the bias loop starts by
itself, and only then clock. At tt the bias had settled after about 500 ns. The static full-scale
bench is not affected, because it drives the analog part below the logic and holds every driver
latch by nodeset.
