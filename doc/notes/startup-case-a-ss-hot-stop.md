# Start-up case a at ss_hot: the transient stops in the reset's PNP

## Failure

In the CI runs of 6e5869e and fbd3ba6 (the drawn array's extraction in the deck), start-up
case a at ss_hot stopped with "timestep too small" at 184.1 ns, 6.6 ns after EN rises at
177.5 ns, naming the reset's unit PNP (`xa_a.xpor.xqu`). The bench then fails at that corner,
so startup, startup_peak, startup_floor and enable_low_current have no value at ss_hot. Case b
at ss_hot ran to its end in the run of fbd3ba6. Whether the CI run of 54c8300 stopped the same way
is not known: there the bench passed its 30-minute limit at every corner, and only that was
reported.

## Cause

Not found yet. The same PNP has stopped decks before, at the reset's release and with small
changes around it deciding between a stop and a full run; the note on the reset's operating
points gives those runs and the changes that went in then (0.17 pF on released, ENA's pull-up).
In case a the reset is released throughout; which node moves the PNP at 184 ns was not probed.

## Fix

None yet. The rows stand in signoff/pending with this reason. The next step is to run case a at
ss_hot alone, with `chgtol` at 1e-15 and with the PNP's nodes loaded as in that note, and to
see which node moves at 184 ns.
