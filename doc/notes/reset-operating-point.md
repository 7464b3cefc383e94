# Power-on reset: whole-macro operating points

## Failure

With the power-on reset in the analog part, the operating point of every whole-macro deck failed: dynamic gmin stepping, true gmin stepping and source stepping all failed, and the transient operating point stopped at its first point. It failed in fs_trim at tt and ss_cold, in startup case a at ss_cold and in the step deck at ss_hot, where the run fell back on the transient operating point and took 435 s of CPU against 198 s. Before the reset every one of these solves passed in dynamic gmin stepping. The driver bench failed the same way at ff, -40 C only.

## Cause

Three things were found, each by taking the deck's operating point alone (`op` replaced by a 1 ns `tran`, because ngspice applies `.ic` only to a transient's operating point).

- The bias core's ENA from the reset. With ENA fed from an ideal source, or from EN alone through the reset's NAND, the solve passed; fed from the reset it failed. Under heavy gmin every node of the reset that carries 1 uA or less is pulled down, so the reset reads released only once gmin is below about 1e-7 (with explicit 1/gmin resistors on every node of the reset alone, released was 0 at 1e-5 and 1e-6 and 3.3 V from 1e-7). The bias core then has to jump to its enabled state at a small gmin. With EN straight from its level shifter the bias core was enabled from gmin near 1e-4 on.
- The master clock gate. With ideal RSTA and ENA, the new driver passed with XCLTR (the RSTA PMOS) on the output side of XCLTP and failed with it on the VDDA side. With the fix below both orders solve, and XCLTR went back to the VDDA side, because on the output side the clock_late edges of the 30 drivers coupled RSTA up to 0.5 V in the driver bench.
- Under KLU a joint between two rhigh devices and nothing else has no matrix entry for a nodeset ("KLU mode cannot create a new element"), and a nodeset there ended the run with "out of memory". The divider's top half and the bias reference resistor are one device each for that reason.

What did not help: `.ic` on RSTA alone (the first version of the fix, in the real decks); nodesets on the clock nodes of all 30 drivers; `itl1=500`; `gminsteps` of 4, 6 and 100; `gminfactor` of 3 and 1.5; `srcsteps=100`; `rshunt` of 1e12 and 1e10; a stronger comparator output (60u) with a short delay resistor; a keeper on the delay node; a half-latch on ENA; moving the delay so that its weak node rests at VSSA when released, with the comparator output inverted (that comparator then read VDDA low under gmin, because its bias copies turn fully on when pbias is pulled down). Note that `.ic` lines tried in an `op` run say nothing, because ngspice ignores them there.

## Fix

The decks now start with the delay capacitor charged and RSTA low (`.ic v(...xpor.timer)={vdd} v(...rsta)=0`, from `reset_released` in benches/write_decks.py, which `bias_nodesets` adds, and the same line in the driver bench), and the node between the two PMOS of each driver's master clock gate starts at VDDA, where it sits whatever the clock does while the reset is released (without it startup case a still failed at ss_cold). The reset then starts released and stays so through gmin stepping. The comparator and the VDDD replica are solved free, and a supply that is not good empties the capacitor at once, so a reset that should not be released still shows. With this, fs_trim at ss_cold, both startup cases at ss_cold and ff_cold and the step deck at ss_hot solve in dynamic gmin stepping again, and the step deck takes 207 s of CPU.

A second failure followed in the supply-ramp case at ff, -40 C: "timestep too small" at 1.304 us, just as the delay inverter starts to switch, naming the reset's unit PNP. What was tried, each in that deck alone:

| change | result |
|---|---|
| 20 fF wire load on the tap and branch nodes | fails at 1.304 us |
| 1 pF on the same nodes | fails at 1.866 us |
| `bypass=0`, `itl4=50` | fails at 1.304 us |
| `chgtol` 1e-15 or 1e-16 | runs through (115 and 152 s of CPU) |
| the PNP as a plain level-1 model with the kit's values, without its temperature coefficients | runs through |
| RSTA pull-down 0.5u/2u and ENA pull-up 0.5u/4u | runs through, but in the driver bench (XCLTR then on the output side) the clock edges coupled RSTA up to 0.9 V |
| released pull-up 0.5u/4u and enable NAND pull-downs 0.5u/2u | runs through, but fs_trim's solve failed in gmin stepping again, because released then depends on a weak node |
| 0.17 pF on released | fails at 1.304 us |
| 0.17 pF on released and the ENA pull-up 0.5u/0.8u | runs through (74 s of CPU) |
| 0.17 pF on released and the RSTA pull-down 0.5u/2u | runs through |

The passing and failing variants differ little, so this is a margin of the integrator at the release rather than one cause. The cell keeps the 0.17 pF on released, which spreads the release over a few ns, and gives ENA the 0.5u/0.8u pull-up of the EN level shifter, which drove the bias core's enable before the reset, so the bias core sees an enable of the old strength in every solve.

## Case d and the bias core's VBC pull-down

With the bias core redrawn for the VBC pull-down on RSTA, case d (VDDD removed) stopped at every
corner with "timestep too small" in the reset's unit PNP as VDDD fell through VDDD-good (0.55 to
0.61 us), with or without the pull-down itself in the netlist, so the redrawn core's parasitics
had moved the integrator's margin again. chgtol 1e-15 alone still stopped; steps of at most 1 ns
(2 ns with chgtol 1e-15 also) ran through, and case d now takes steps of at most 1 ns (its clock is
stopped, so the limit decides its steps). At ss_cold the solve then failed at the start, in gmin
stepping, source stepping and the transient operating point alike; starting guesses for every
shifter, clock stage and driver latch at code 0 (`state_nodesets`, as fs_trim uses) made it
converge in dynamic gmin stepping.

With the pull-down, case b on trapezoidal integration stopped the same way at ff_cold, in the
same PNP, at the release (1.313 us); on gear, or on trap with chgtol 1e-15, it ran through, and
with a smooth clock source it stopped at three corners. The codes walk at ss_hot, on gear and
unchanged, then stopped in the same PNP at 346 ns. The pull-down went out again, and with the
core's earlier drawing case b is back on trap. The steps of at most 1 ns and the starting guesses
of case d stay, since neither costs a figure.
Inside the deck's early-end loop such a stop had made ngspice resume without advancing until the
bench's 20-minute limit; the loop now ends with an error line when the transient has not moved,
and a log with "Timestep too small" fails the run.

## The bipolar convergence test and the supply resistors

Case c (VDDD ramping with VDDA up) ran through at tt and ss_hot with the reset, stopped at ss_cold
with "timestep too small" at 0.609 us, as VDDD passed VDDD-good, and found no operating point at
ff_cold, with VDDD at 0. Case b at tt, with the early-end stops every 0.1 us from 0.1 us on
instead of from 1.5 us, stopped at the release (1.554 us, RSTA half way down). Each names the
reset's unit PNP. With the PNP moved below the eight ratio PNPs in the netlist, the ff_cold solve
named the first ratio PNP instead, and with the unit PNP replaced by a resistor it failed the
same way. The bipolar devices are the only ones whose own convergence test runs (the MOS and
resistor models are compiled Verilog-A), and that test asks for the base-emitter voltage to
settle within reltol times VT, about 50 uV, while a node passes within reltol of its level, 6.6
mV on VDDA. The branch nodes follow the tap, which follows VDDA.

The ff_cold solve of case c was tried alone:

| change | result |
|---|---|
| guesses for every driver at code 0, the bias and VOFF down, the reset held | fails |
| the same with every shifter output near VDDA, as an unpowered latch rests, and the reset's analog nets | fails |
| reltol 1e-3, with and without those guesses | fails |
| `bypass=0`, `abstol=1e-10`, 50 fF on the unit branch node | fails |
| VDDA's 0.2 ohm bench resistor at 1 uohm | solves in dynamic gmin stepping |
| VSSA's 0.2 ohm bench resistor at 1 uohm | solves in dynamic gmin stepping |

So this solve fails only with a supply node that it may leave loose. The benches keep their 0.2
ohm, which the plan sets and every whole-macro row was measured with, and case c at ss_cold and
ff_cold stays without figures in doc/supply_order.md.

## Case d with the larger comparator

With the reset's comparator enlarged for its mismatch (a 16u/4u pair and a 2u/12u mirror), CI's
case d stopped at ff_cold with "timestep too small" at 0.6085 us in the unit PNP. The same deck
ran through with VDDA's resistor at 1 uohm, with 1 pF on the tap, with chgtol 1e-15 and with
reltol 1e-3, but with VSSA's resistor at 1 uohm it stopped at 0.6147 us. Ended at 0.75 us, the
deck ran through at every one of 16 maximum steps from 0.8 to 2 ns, including 1 ns, and with the
1 pF tap capacitor it stopped once in eight (0.97 ns). So the stop is a rare event of the step
history at the reset's assertion, about one in ten, and no change tried removes it. Case d now
runs at reltol 1e-3, which ran through at all four corners, 177 to 217 s of CPU each, and which
reads the write's dip 1 to 3 mV deeper than 2e-3 did.

## Case b on a smooth clock, with the larger comparator

Case b with its clock as a tanh of a sine (100 ps edges, no corners) stopped at all four corners
in the unit PNP: 1.410 us (tt), 1.820 us (ss_hot), 1.206 us (ss_cold) and 0.924 us (ff_cold).
At ff_cold it still stopped, within 0.02 us of the same point, with VDDA's or VSSA's resistor at
1 uohm, on gear, with chgtol 1e-15 and with reltol 1e-3, and with 1 pF on the tap it stopped at
1.605 us. So the supply resistors are not the cause of the transient stops, and what is is still
open. Case b stays on the pulse clock, on which it runs through at every corner.
