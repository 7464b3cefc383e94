# Startup bench: the clocked cases overrun their CPU

## Failure

The startup bench runs cases a (EN rising) and b (VDDA ramping) on the analog part below the
logic, with the 100 MHz clock running from the start of each case. Against 8 CPU minutes for
the whole bench at each corner, signoff sim startup took:

| corner | case a | case b | bench |
|---|---|---|---|
| tt | 677 s | 1574 s | 2256 s |
| ss_hot | 610 s | 1497 s | 2111 s |

Both were run before the power-on reset was added.

## Cost of a clocked cycle

Each figure below is the transient CPU of a deck of 10 to 30 clock periods with the code
static, divided by its periods, at tt on this machine with one ngspice thread and KLU.

| deck and state | reltol 1e-3 | reltol 2e-3 |
|---|---|---|
| whole macro, bias running, clock buffer running | 8.3 s | |
| analog part, bias running, clock buffer running | 7.0 s | 4.2 to 4.8 s |
| analog part, EN low, clock buffer running | 7.0 s | 4.5 s |
| analog part, EN low, clock buffer held (pin buffer and clock shifter still switching) | 2.9 s | |
| analog part, clock stopped | under 0.1 s | |

Nearly all of the time is the loading of about 2200 PSP devices (12 to 16 ms an iteration for
16 500 equations), and the number of iterations is set by the clock edges, not by what the
bias does. About 40 accepted time points follow each edge, most of them forced by the pin
buffer's and the shifter's 100 ps edges. A held clock buffer therefore cuts a period to about
40% of its cost, and a powered-down bias alone saves nothing. With the power-on reset as it stood in its own
worktree (clock buffer held while ENA is low), case b at tt took 2.7 s a period while the
reset held the macro and 5.0 s once it ran, at reltol 2e-3.

The solve of the EN-low state takes a further 90 to 100 s, because Newton, gmin stepping and
source stepping all fail on the floating nodes of the powered-down array, and ngspice's
transient operating point is what succeeds. The VDDA-at-zero solve of case b takes 3 s.

## Tolerances tried

Case a at tt, from its deck, with each setting:

| setting | CPU | settle (us) | peak (V) | lowest (mV) | VDDA current, EN low (uA) |
|---|---|---|---|---|---|
| reltol 1e-3 | 1008 s | 0.5702 | 0.4453 | -8.55 | 557 |
| reltol 2e-3 | 722 s | 0.5701 | 0.4453 | -8.41 | 563 |
| reltol 2e-3, trtol 40 | 428 s | 0.5698 | 0.4453 | -6.14 | 757 |
| reltol 2e-3, 1 Tohm shunt on every node | 615 s | 0.5894 | 0.4729 | -0.22 | 563 |

A larger trtol keeps the settling and the peak but loses a third of the write's dip and adds a
third to the clock's supply charge, so it cannot serve the floor or the 50 uA rows. The shunt
made the operating point converge in 11 s, but it pulled the powered-down units' source nodes
to 0.53 V, which moved the start-up itself (note on the start-up with the clock running). The
decks run at reltol 2e-3, which holds every figure within 2% of reltol 1e-3.

## Length of each case

Case a ends 1.0 us after EN rises, which covers a settling of 0.8 us with some margin and the
0.1 us over which the bench checks that the output has stopped moving. Cases b and c end at 3 us: with the
reset as it stood, b at ss_hot released at 1.95 us and settled 1.78 us after VDDA passed 90%,
and at tt 1.20 us after. Case d needs 5 clocked periods, and the clock is stopped for the rest,
so it takes 70 to 90 s. Case c, on the whole macro, took 1767 s at tt.

## State before the changes below

Cases a and b together needed 35 to 38 CPU minutes a corner, where the bench may spend 8, and
the power-on reset made b cheaper by about an eighth only (1133 s for the first 2.5 us at tt).
The startup row can only take its figure from one bench, so a and b cannot be split into two.

## Changes

1. Trapezoidal integration for a (and, at first, b). Case a at tt took 495 s instead of 665 s, and case b
   at ss_hot 896 s instead of 1051 s, with every figure within 1.3% (settling 0.5714 against
   0.5786 us, peak 0.4314 against 0.4313 V, EN-low current 32.6 against 32.1 uA). Cases c and d
   stay on gear: d on trap stopped with "timestep too small" in the reset's PNP as VDDD fell, and
   the codes walk on trap found no operating point at ss_cold (at tt it took 264 s instead of
   about 400 s, function error 0.0471 LSB). While the bias core had a VBC pull-down on RSTA, b
   on trap stopped the same way at ff_cold at the reset's release; on gear it ran through but took
   about a sixth more, and the pull-down went out again (note on the start-up excursion), so b is
   on trap.
2. EN is low for 150 ns in case a instead of 300 ns; VDDA's current is within about 3 uA of its
   powered-down level by then. 100 ns was tried and read 56 uA at ss_hot, where the current
   was still falling, so it went back to 150 ns.
3. Each of a, b and c ends once its output has settled: from a fixed time on, ngspice stops
   every 0.1 us, takes the means of the last 20 clock periods of Vdiff and ends when they lie
   within half the 0.5 LSB band of each other (`settle_stop` in benches/write_decks.py). The
   stop time stays as the limit, and post.py's checks on the record decide. This saves most at
   the fast corners: case b at ff_cold took 562 s, at ss_hot 797 s.
4. The bench runs a and b at once, each in its own single-threaded ngspice, so it takes the
   time of b rather than of a and b.
5. A clock source without corners for case b (a tanh of a sine with 100 ps edges at the same
   mid-swing times) took a sixth less CPU over the powered-down first 0.5 us at ss_hot, but in
   CI, with the VBC pull-down in the core, b then stopped at the reset's release at tt, ss_cold
   and ff_cold with "timestep too small" in the reset's PNP; it is not used.
6. Newton tolerances (abstol 1e-10, vntol 1e-5) saved nothing; reltol 4e-3 and 300 ps source
   edges cut a 100 ns piece's iterations by 14% and 8%, but 4e-3 is a fifth of the 0.5 LSB band
   at 0.4 V and the edges are the plan's, so neither went in.

## State

In `.ci/run` on a clean clone of commit 9d182c0 (b on trap with the pulse clock, a at a lower
priority, each ending once settled), a corner of the bench took 1279 s of CPU at tt (a 448 s,
b 831 s), 1455 s at ss_hot (491 and 964 s) and 1022 s at ff_cold (377 and 645 s); the runs
started about 10 minutes into CI, beside the codes walks and the sine, and ended after 17.6 to
19.3 minutes, and at ss_cold case a had not finished when the bench's 20-minute limit came,
because at the lower priority it had only a fraction of a core while b and CI's other runs ran.
Without the lower priority (an earlier CI run, case b on gear) the b runs were only near 2 us after
16.5 minutes. The bench therefore does not fit its limit, nor the 8 CPU minutes of a run, and
stands in signoff/pending (startup_cpu, and the rows of the ss_cold corner). What would bring it
in is fewer clocked periods in case b, whose powered-down part before the reset's release (up to
2 us at 38 time points a period) is half its cost: a reset that releases sooner after VDDA is
good, or a clock level shifter that the reset holds still, each a change of the design that the
driver and step benches would have to pass again.

The lower priority for case a came out after that run. In the CI run of 36f2555 it starved case a
at tt, ss_hot and ss_cold while b and CI's other runs held the cores, so those corners passed the
limit. In the CI run of 5095c34, on another machine, both cases finished at all four corners.

In the CI run of bccac9f (the reset's comparator enlarged, both cases at the same priority) a
corner took 1166 s of CPU at tt (a 483 s, b 683 s), 1365 s at ss_hot (491 and 874 s), 1272 s at
ss_cold (526 and 746 s) and 965 s at ff_cold (431 and 534 s). All four ended within the limit,
ss_hot after 1138 s of its 1200, so the bench still has almost no margin under CI's load. Case b
on the smooth clock was tried again with this design, and stopped at all four corners in the
reset's PNP (note on the reset's operating points).

With the drivers and the VOFF buffer sized for the routed array, the CI run of 5895636 passed
the 20-minute limit at all four corners: at tt case a had reached 0.87 us and case b 1.44 us.
Case a's first 250 ns at tt, run alone four ways at once on the same machine, took 158 s of CPU
with the cells before that change, 203 s with the new ones, and 166 s with VOFF's 60 pF MOS
capacitor in 20 fingers of 77 um instead of 77 fingers of 20 um (the gate keeps 98.6% of its
capacitance at 100 MHz at ss, 125 C). The 77 um fingers went in. The rest of the new cost is the
drivers' output inverters, the switch wells and the input buffers, a few percent each. With the
new cells the bench would still end near its limit under CI's load, so its wall limit is now the
30 minutes that signoff allows a run, which keeps it inside CI's time but not inside the 8 CPU
minutes of a run (startup_cpu in the pending list).
