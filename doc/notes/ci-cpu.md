# CI's CPU

## Failure

A clean clone of 9fdbb42 took 132 minutes of CPU in `.ci/run` on an 8-core machine here (user
7941 s, 21 min 54 s of wall time), and 301 minutes on another machine of the same kind. At 301 a
2-core machine needs 150 minutes, past CI's 120. Read from the run folders' file times, the
sixteen fs_trim points took 60 minutes, the codes walk 29, the two startup cases 14, the sine 7,
the step 4.5 and the driver bench 4.4.

## Where fs_trim's time went

One fs_trim deck took 38 s at tt with the machine idle: 4 s to read and expand the netlist,
19 s for the operating point and 14 s for the 19.5 ns transient. The operating point fell
back to dynamic gmin stepping every time (about 480 iterations). A point ran four or five
decks: the typical code 16, the typical step to code 17, codes 0 and 31 at tt, and the corner
deck twice, once for the picked code and once for the default, which were the same code.

## Changes

1. Every level shifter, clock stage, driver latch and trim slice of the analog part gets a
   starting guess at the level its inputs give (`state_nodesets` in benches/write_decks.py).
   The solve then converges by Newton in about 30 iterations: 4 to 6 s instead of 14 to 19 s,
   with the same figures (fs_tt_v 0.799936 V at tt, as before). Guessing the bias core alone,
   the drivers alone or the nets alone was not enough; each still went to gmin stepping.
2. The corner deck runs once when the picked code is the default.
3. Codes 0 and 31 are measured at one typical point instead of at all four, because every
   point trims the same typical die.

fs_trim at ss_hot (four points, run in parallel) then took 390 s of CPU, 97 s a point,
against about 200 s a point before.

## Tried and left out

- Looser truncation-error control in the clocked whole-macro decks (chgtol 5e-14 and trtol 10,
  against the defaults 1e-14 and 7). The codes walk at ss_cold took 282 s instead of 397 s,
  and at tt the function error moved from 0.046 to 0.047 LSB and the sine's power from 19.00
  to 19.09 mW. But at ss_cold three LSB lines failed to turn off at the 15 to 16 step and 51
  units stayed on after the final 255 to 0 step (function error 49 LSB), and with chgtol 1e-13
  and trtol 14 the same deck stopped with "timestep too small" at 20 ns. Those settings stay
  out. The lost LSB lines all fall together at that step, where the level shifters' input
  drivers sink the fight current, so that step is one to watch when the shifters get their
  VDDD buffers.
- Starting guesses for the whole-macro decks' operating point (about 23 s of each). The analog
  part's guesses alone made the codes deck slower (793 iterations against 694), because the
  logic's flops and gates still left Newton to gmin stepping; only guesses on every logic node
  as well brought it to about 40 iterations.
- A clock source of a smooth sine for the clocked decks (before the power-on reset): no net gain
  over the whole case, and case a stopped with "timestep too small". A tanh of a sine with the
  plan's 100 ps edges for case b was tried twice since and taken out both times, because case b
  then stopped in the reset's PNP (note on the startup bench's cost).

## With the start-up cases in CI

The power-on reset put start-up cases a and b, with the clock running from the start, into CI at
four corners, and case d as supply_loss. What was done for them is in the note on the startup
bench's cost: trapezoidal integration for cases a and b, an early end once the output has
settled, and the two cases at once. A lower priority for case a and a smooth clock for case b were
tried and taken out again.

## CI run of bccac9f

`.ci/run` on a clean clone of bccac9f took 208.3 CPU minutes (user 12,500 s) and 28 minutes
44 seconds of wall time on 8 cores, against 167.5 for 9d182c0. The time of each bench's runs,
from the files of their folders (wall time under CI's load, which for the startup runs covers
two ngspice processes each):

| bench | runs | seconds |
|---|---|---|
| startup | 4 | 3809 (CPU of a and b: 4768) |
| fs_trim | 16 | 3175 |
| codes | 4 | 2349 |
| supply_loss | 4 | 868 |
| sine | 1 | 690 |
| step | 1 | 367 |
| power_on_reset | 4 and 30 samples | 275 |
| driver | 4 | 272 |
| model_fs | 4 | 227 |
| spectrum, flow, loop, linearity, level_shifter, logic | | 336 |

The startup runs started 7.8 minutes into CI, beside the codes walks and the sine, so twelve
single-threaded simulations shared the eight cores for most of their time. The ss_hot run took
1138 s of its 1200, with case b at 874 s of CPU. The other runs' CPU grew with that load too:
fs_trim's sixteen points took about half as long again as in the run of 9d182c0.

A second clean-clone run, of c79451c, whose decks and cells are those of bccac9f, gave the same
figures in 218.3 CPU minutes (user 13,100 s) and 29 minutes 59 seconds, and its ss_hot startup
run ended after 1152 s.

`.ci/run` on a clean clone of 343200b, with the drivers and VOFF buffer sized for the routed array,
the input buffers, the driver bench on the bias core with the rest of the array as unit cells, the
spectrum's whole-array switching run and the reset's mismatch rows at three corners, took 296.6 CPU
minutes (user 17,799 s) and 42 minutes 3 seconds. The startup cases took 6466 s of CPU over the
four corners (note on the startup bench's cost), and a spectrum point 110 to 143 s.
