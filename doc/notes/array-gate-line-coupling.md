# Current array: gate lines coupled to their opposite neighbours

## Failure

The first drawing ran each row's gate lines as pairs, SWP then SWN of each cell, side by side on
Metal2 tracks 0.22 um apart, and joined the MSB lines at the left edge on Metal3 risers in the
same order. Of the extraction's 13.6 pF of wiring, 6.3 pF was between SWP and SWN lines. A
full-scale step moves every SWP line one way and every SWN line the other, so that coupling
counts twice: the drivers and the VOFF rail saw each MSB line at up to about 0.6 pF instead of
the 0.3 pF planned.

The step bench at ss_hot on that extraction read settle 5.12 ns (driver 0.90 ns, output
3.28 ns), VOFF sagging 236 mV and a recovery slope 4 ns after the edge of 0.170 LSB, against the
row voff_recovery of at most 0.1 LSB.

## Fix

Each row now keeps its SWP lines in the lower half of its 14 tracks and its SWN lines in the
upper half, in the opposite order, so only a cell's own pair meets across the middle, and a row
of fewer lines spreads each half out (layout/current_array.py, row_lines). The MSB risers run
all SWP lines side by side, then all SWN lines. Neighbours mostly move together in a step, and
their coupling costs no charge.

On the new extraction an MSB line has 153 to 322 fF of wiring, at most 108 fF of it to lines
that move the other way, and the step bench at ss_hot reads settle 3.85 ns (driver 0.63 ns,
output 2.16 ns), VOFF sagging 60 mV and a recovery slope of 0.030 LSB.
