# daptrim datasheet

8-bit, 100 MS/s current-steering DAC with on-chip 100 ohm terminations and a self-calibrating
bias, IHP SG13G2

## Description

daptrim turns an offset binary code into a differential current of 0 to 4.0 mA a side, which
flows into the macro's own 100 ohm terminations and 2 pF, for 0.80 V differential full scale. An
op-amp forces the 1.2 V reference onto a bias resistor built from the same rppd unit as the
terminations, so the full scale is the reference times a resistor ratio times a transistor ratio,
and the sheet resistance of rppd, which moves by about 10% over corners, drops out. A 5-bit static
trim, picked once at typical, takes out what mismatch leaves. The logic runs from a 1.2 V supply
and the analog part from 3.3 V.

```
 D[7:0] --> input register --> 4-to-15 MSB decoder --+         VDDA domain (3.0 to 3.6 V)
 CLK ---->  (VDDD, stdcells)   4-to-15 LSB decoder --+--> 30 input buffers and level shifters --> 30 latched drivers --> current array: 15 MSB cells (16 units)
 EN ----->  EN synchroniser                          |         ^ CKA, VOFF                                            and 15 LSB units, 16 x 16 sites
                                                     +-- CLK input buffer and level shifter --> clock buffer --+             | VBP, VBC
 TRIM[4:0], EN --> input buffers and level shifters --+                                                                     |
 VREF --> op-amp --> NMOS follower -+--> cascoded PMOS mirror master with trim slices ----------------------+
            ^            |          |                                          VBP --> VOFF buffer --> VOFF
            +---- RB <---+   bias resistor, rppd array with the OUTP and OUTN terminations (100 ohm each)
 VDDA, VDDD, EN --> power-on reset --> ENA (bias core, VOFF buffer, clock buffer), RSTA (drivers held at code 0)
```

## Pins

| pin | type | domain | function |
|---|---|---|---|
| VDDA, VSSA | supply | 3.0 to 3.6 V | bias, current array, drivers, level shifters, clock buffer |
| VDDD, VSSD | supply | 1.08 to 1.32 V | input register, decoders, EN synchroniser |
| CLK | input | VDDD | 100 MHz sample clock, 45 to 55% duty |
| D[7:0] | input | VDDD | offset binary code, 0 gives -0.40 V and 255 gives +0.40 V differential |
| TRIM[4:0] | input | VDDD | static gain trim, default 10000 |
| EN | input | VDDD | high enables; low powers the bias down, parks the array current at zero and resets the logic |
| VREF | input | analog | 1.2 V reference, one op-amp gate, no DC current |
| OUTP, OUTN | output | analog | 0 to 0.40 V each, into the macro's own 100 ohm and 2 pF to VSSA |

VSSA and VSSD both tap the substrate; the level above joins them.

## Timing

The input register takes D on the rising CLK edge. Two 4-to-15 thermometer decoders turn the code
into 15 MSB lines, each steering a cell of 16 unit sources, and 15 LSB lines, each steering one
unit, with no output register. The lines are level-shifted to VDDA, and the switch drivers take
them on the following falling CLK edge, so the output moves half a period plus the clock path and
driver delay after the rising edge that took the code: a latency of half a clock period and about
1.76 ns at ss_hot (clock path 0.98 ns, driver 0.72 ns, switch 0.06 ns), and the
output then settles to 0.5 LSB within 1.86 ns more (3.62 ns in all, step bench in the CI run of 343200b). Taking the lines on the falling edge leaves
about 4 ns of setup and hold on every path, whatever the clock path delay. In the kit's OpenROAD
flow with a 5% derate, the logic's worst setup slack against a 3 ns budget before the falling edge
is 0.56 ns at the slow corner and its worst hold slack 0.18 ns at the fast one, with each
thermometer line loaded by its input buffer and wire (8.7 fF).

## Gain and trim

    VFS = 2 * 255 * VREF * (W_U / W_M) * (RT / RB) = 0.80 V

RB is seventeen 500 ohm rppd units in series and each termination five in parallel, laid out in
one common-centroid array with dummies at its edges, so RB/RT = 85. IB = VREF/RB is 141 uA at tt,
and each unit copies 15.69 uA of it. The master width is W_M (1.0661 - 0.004016 k) for trim code
k: a fixed part drawn in fingers as wide as the unit source, and five binary slices of 0.4016% of
W_M, each switched in when its trim bit is 0. A narrow PMOS carries the current of one about
0.099 um wider, so each slice is drawn that much narrower than its share and the slices' currents
keep the binary ratio. Code 16 (10000) is the default.

The trim law at tt, 27 C, 3.3 V and 1.2 V runs from 0.7502 V at code 0 to 0.8499 V at code 31, with
0.7986 V at code 16. Every step between neighbouring codes lies within 0.353% and 0.454% of 0.80 V,
against a limit of 0.3 to 0.5%, and the steps grow with the code because full scale goes as 1/W_M.
The whole law is in doc/trim_law.md, from `make trim-law` (the analog part with the bias core
extracted, one static deck a code).

The trim is picked once, at typical and 27 C: measure codes 0 and 255 at the default code,
predict the code from the slice ratios, measure again, and move one step if that comes closer
(`model/trim.py`). The code is then held over supply and temperature.

## Switch drivers, VOFF and the level shifters

Each thermometer line enters the VDDA domain through its own VDDD input buffer and a level
shifter. The shifter's second input device is driven on its source, so the buffer sinks the
latch's fight current (79 uA at ss, -40 C, 3.6 V and 1.08 V) and 154 fC on a falling edge. Its
3u NMOS output holds the shifter's input within 53 mV of VSSA as the shifter's output falls through
mid-rail, and the logic sees only its 3.7 fF input. EN, TRIM[4:0] and CLK have the same buffer.

A switch driver is a falling-edge master-slave latch with a reset, whose slave drives each switch
gate through two skewed inverters into an 8u pull-down to VSSA (on) and a 6u pass device to VOFF
(off). The pass device always turns off before the pull-down on its line turns on, so VOFF never
sees VSSA. The stage was sized for the routed lines of the planned array (0.3 pF on each MSB gate line,
30 fF on each LSB line and 0.7 pF on each output line). The whole-macro decks now carry the
drawn array's extraction instead (Current array below), while the driver bench keeps the
planned loads on its own unit cells.

VOFF comes from a source follower whose gate sits at VREF times a ratio of rppd resistors, so the
off level does not follow the rppd spread. A full-scale step charges 5 to 6 pC of gate lines from
VOFF, more than any follower standing a few hundred uA can deliver at once, so the rail carries
64 pF (a 4 pF MIM over 60 pF of NMOS gate in 77 um fingers). It sags little and recovers slowly,
and what reaches the output through the off switches' 0.4 pF of gate is the recovery's slope.

The driver budgets of the design plan, from the driver bench (30 drivers on one clock spine, VBP
and VBC from the drawn bias core, VOFF from its buffer, the rest of the array as unit cells at
their code) and the step bench at ss_hot, in the CI run of 343200b:

| figure | tt | ss_hot | ss_cold | ff_cold | budget |
|---|---|---|---|---|---|
| on gate 1 ns after it starts to fall (mV) | 0.19 | 0.67 | 0.12 | 0.05 | at most 10 |
| on unit's common node move (mV) | 0.59 | 3.99 | 0.52 | 0.29 | under 5 |
| off switch margin to its threshold (V) | 0.476 | 0.392 | 0.525 | 0.525 | at least 0.3 |
| VOFF sag, every driver flipping (mV) | 63.4 | 59.9 | 63.3 | 63.9 | at most 400 |
| VOFF sag in a full-scale step (mV) | | 114 | | | at most 400 |
| VOFF's recovery 4 ns after the step, in Vdiff (LSB) | | 0.065 | | | under 0.1 |

These are the driver bench's rows, which signoff runs at every corner. The step bench's own common node move, in
the same run at ss_hot, reads 4.73 mV (schematic, bias core drawn).

## Power-up, supervision and enable

A power-on reset in the VDDA domain supervises both supplies. It holds RSTA high, and the bias
core's enable ENA low, while VDDA is below its release level or VDDD is too low for the level
shifters, and for a delay after both are good. VDDD-good comes from a replica level shifter with
a half-width input device, so it flips only after every real shifter can. While RSTA is high the
bias core, the VOFF buffer and the clock buffer are powered down (VBP at VDDA, VOFF at VSSA, CKA
parked low), and every driver latch, master and slave, is held at code 0; the reset gates each master's
write clock rather than overpowering it, because without VDDD the clock shifter holds CKA high.
A VDDA dip below the re-assert level resets the macro, and it starts again as after a ramp.

The output is defined from the first falling CLK edge after the reset releases, which writes the
code that the logic holds; the clock may run throughout. EN low powers the bias down (VBP to
VDDA, VOFF to VSSA), parks the clock buffer, parks the array current at zero and resets the
logic; after EN rises the bias restarts by itself, because the op-amp's tail is set by its own
resistor and has no zero-current state. With VDDD removed while VDDA stays up, the reset
powers the macro down on its own.

The reset's release and re-assert levels, and the hysteresis between them, here and in the
Specifications table, are read from RSTA while VDDA ramps from 0 to its level in 1 ms and back in
1 ms, so they include the comparator's lag at that rate and are not its static thresholds. The
static hysteresis is the divider's 2.5% of the release level, which its switched resistor adds
once VDDA is good, smaller than the hysteresis in the table. In a faster VDDA ramp the reset
releases at a higher VDDA than the table's release level, and later after VDDA passes its static
trip than the table's delay, which is read on a VDDD ramp with VDDA already up.

The start-up cases of the startup and supply_loss benches and the reset's own bench, from the CI run of 343200b (every block as its schematic with the routed wire loads, the bias core extracted from its drawing in the start-up cases; the analog part below the logic for a and b, the whole macro for d; a: EN held low for 150 ns from a running state, then rising, with both supplies up; b: VDDA ramps from 0 in 1 us with VDDD and EN up; d: VDDD removed while running, the clock stopped high first). Over 30 fixed-seed mismatch samples at each of tt, ss_cold and ff_cold the release level spans 2.669 to 2.909 V, the hysteresis stays above 126 mV and the delay within 0.31 to 0.72 us (the reset's own bench on its schematic, in the CI run of 343200b; the note on the release over mismatch in the cold gives the runs that found the failure it fixes). Case c (VDDD ramping with VDDA up, on the whole macro) is in doc/supply_order.md, from a run before the reset's comparator was enlarged: it settles 0.827 us (tt) and 1.127 us (ss_hot) after VDDD passes 90%, and at ss_cold and ff_cold the simulator stopped.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| a: settling from EN's rise (us) | 0.575 | 0.737 | 0.589 | 0.469 |
| a: VDDA current with EN low (uA) | 33.0 | 34.0 | 27.9 | 36.5 |
| a: largest output (V) | 0.430 | 0.432 | 0.429 | 0.429 |
| a: lowest output (mV) | -0.24 | -0.22 | -0.31 | -0.27 |
| b: settling from VDDA at 90% (us) | 0.843 | 1.528 | 1.217 | 0.547 |
| b: largest output (V) | 0.523 | 0.539 | 0.552 | 0.504 |
| b: lowest output (mV) | -0.07 | -0.18 | -0.38 | -0.22 |
| d: VDDA current from 2 us after VDDD falls (uA) | 11.3 | 10.5 | 6.8 | 14.2 |
| d: time to 50 uA after VDDD at 90% (us) | 0.439 | 0.454 | 0.282 | 0.483 |
| d: largest output (V) | 0.403 | 0.401 | 0.401 | 0.422 |
| d: lowest output (mV) | -7.90 | -6.44 | -13.05 | -8.85 |
| reset: release level, VDDA rising (V) | 2.795 | 2.765 | 2.796 | 2.812 |
| reset: re-assert level, VDDA falling (V) | 2.645 | 2.633 | 2.632 | 2.658 |
| reset: hysteresis (mV) | 150 | 132 | 165 | 154 |
| reset: VDDD-good level (V) | 0.852 | 0.830 | 0.919 | 0.842 |
| reset: real shifter's flip (V) | 0.681 | 0.643 | 0.800 | 0.667 |
| reset: delay from both good (us) | 0.433 | 0.487 | 0.691 | 0.316 |
| reset: standing current (uA) | 13.6 | 11.8 | 8.9 | 17.8 |

The supply-ramp case peaks above the plan's 0.44 V because VBC rides up to VDDA with VBP during the ramp and has about 0.65 V to come down at release (note on the start-up excursion). Case a's settling and largest output hold for its 150 ns of EN low only: after a longer power-down, EN's return overshoots above 0.44 V as case b does and settles more slowly than case a's figure.

Every full-scale write pulls the rising output briefly below VSSA, because the on gates fall
through the off part of their swing, about 1.0 V from VOFF to VSSA, before their switches conduct,
and draw charge from the output through the gate-drain overlap: -7.4 mV in the step bench at
ss_hot. The same glitch, smaller because IB is still coming up, is the start-up floor below, and
at VDDD loss the reset's write of code 0 dips the outputs likewise.

## Current array

The 255 unit cells sit in one drawn array of 16 by 16 sites inside a ring of dummy units, 18 by
18 sites of 13.18 by 12.75 um (layout/current_array.py, 260.4 by 239.8 um with its edge risers and
buses). The grid is 16 blocks of 4 by 4 sites. MSB cell k takes the same place in every block, so
its 16 units span the whole array, and the sixteenth place of every block holds the 15 LSB units
and one dummy. The places and their switching order are one table, model/array_order.py, which the
drawing, the schematic's test and the model read. The MSB order keeps the running sum of the
places' offsets close to the straight line to its end in every direction, and the LSB units take
the blocks in pairs about the centre.

| order | linear 1%, worst of 12 directions (LSB) | bowl 1% (LSB) | VDDA drop (LSB) |
|---|---|---|---|
| drawn | 0.0246 | 0.0102 | 0.00024 |
| row by row | 0.449 | 0.120 | 0.00065 |
| raster of the places | 0.127 | 0.0117 | 0.00012 |

The table is the gradient bench at tt (model, unit supply sensitivity 0.449% a millivolt from a
block run on the drawn bias core). A gradient is 1% of the unit current from the grid's centre to
its corner. The VDDA drop is solved on the drawn straps (a Metal5 strap over every column and a
TopMetal1 strap over every row, fed from both sides) with 4 mA drawn at the units and the master's
source tied at the centre, and it is at most 0.05 mV. The project holds the drawn order at most
0.1 LSB for each term.

Each row carries its own gate lines on Metal2, the SWP lines in one half of the row's tracks and
the SWN lines in the other, the halves traded in every other block row, so a full-scale step
moves neighbouring lines together and puts no net charge on VBP. OUTP and OUTN run down every
column as a balanced pair. The extraction holds 10.3 pF of wiring: 151 to 272 fF on an MSB gate
line, 14 to 55 fF on an LSB line, 509 and 504 fF on OUTP and OUTN, and 2.8 and 2.6 pF on VBP and
VBC, most of them to VDDA. Magic's rules leave out the n-well's capacitance, so `make pex` adds
each switch well's junction (10.6 fF) and names each common node by its site (layout/pex.py). The
whole-macro benches simulate that netlist. The dummies have every terminal on VDDA, and their
devices are left out of it.

## Specifications

Figures from `.ci/run` on a clean clone of commit 54c8300 with an empty HOME on 2026-12-24 (8 cores, 79 minutes 10 seconds of wall time, 466 minutes of CPU). That run ended `SIGNOFF FAIL` for daptrim, because the startup bench passed signoff's 30-minute run limit at all four corners and its four rows (startup, startup_peak, startup_floor, enable_low_current) got no value, and `SIGNOFF PASS` for daptrim_array and daptrim_bias. Those rows and supply_loss_floor stand in `signoff/pending` with their reasons; it is not a signed-off run. The simulated column says, for each row, whether it comes from the model or the schematic and which drawn blocks its bench held: the bias core and the current array are simulated as extracted from their drawings (capacitance only; the array with its switch wells' junctions, layout/pex.py), and every other block as its schematic, with estimated wiring on the reset line, the bias lines from the core to the array and the output lines from the array to the pins. The driver bench keeps the planned 0.3 pF and 30 fF line loads on its own unit cells. inl, dnl and sfdr come from the model fed by block runs at the same corner and seed; the logic rows from Icarus and the kit's OpenROAD flow. Ranges are over the supply pairs and seeds of a corner, and for the four mismatch rows over 30 fixed-seed samples at each corner they name. The table is written by `python3 doc/results.py` from that run's values.

| row | limit | unit | simulated | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|---|---|
| fs_trimmed | 0.784 to 0.816 | V | schematic, bias core and current array drawn | 0.799 | 0.8003 | 0.7984 to 0.7985 | 0.7977 | met |
| fs_untrimmed | 0.776 to 0.824 | V | schematic, bias core and current array drawn | 0.799 | 0.8003 | 0.7984 to 0.7985 | 0.7977 | stretch, met |
| model_fs | at most 1 | % | schematic, bias core and current array drawn | 0.0005 | 0.0171 | 0.0286 | 0.0232 | met |
| inl | at most 0.5 | LSB | model, bias core drawn | 0.1305 to 0.1336 | 0.1139 to 0.1171 | 0.1498 to 0.1526 | 0.144 to 0.147 | met |
| dnl | at most 0.3 | LSB | model, bias core drawn | 0.0924 to 0.096 | 0.0807 to 0.0842 | 0.1061 to 0.1097 | 0.102 to 0.1057 | met |
| sfdr | at least 58 | dB | model, bias core drawn | 67.4 | 67.42 | 67.42 to 67.43 | 67.41 to 67.42 | met |
| sfdr_stretch | at least 64 | dB | model, bias core drawn | 67.4 | 67.42 | 67.42 to 67.43 | 67.41 to 67.42 | stretch, met |
| settle | at most 6 | ns | schematic, bias core and current array drawn |  | 3.898 |  |  | met |
| loop_pm | at least 55 | deg | schematic, bias core and current array drawn | 82.62 | 81.27 | 83.64 | 83.52 | met |
| startup | at most 10 | us | none | no value | no value | no value | no value | no value: its run failed |
| function_typ | at most 0.5 | LSB | schematic, bias core and current array drawn | 0.04957 |  |  |  | met |
| power | at most 36 | mW | schematic, bias core and current array drawn | 19.38 |  |  |  | met |
| function | at most 0.5 | LSB | schematic, bias core and current array drawn | 0.07444 | 0.07222 | 0.09391 | 0.07445 | met |
| logic_bench | at most 0 |  | configured | 0 |  |  |  | met |
| logic_reset | at most 0 |  | configured | 0 |  |  |  | met |
| flow_violations | at most 0 |  | configured | 0 |  |  |  | met |
| setup_slack_slow | at least 0 | ns | configured | 0.5617 |  |  |  | met |
| hold_slack_slow | at least 0 | ns | configured | 0.2666 |  |  |  | met |
| setup_slack_fast | at least 0 | ns | configured | 1.34 |  |  |  | met |
| hold_slack_fast | at least 0 | ns | configured | 0.1823 |  |  |  | met |
| on_gate_level | at most 10 | mV | schematic, bias core drawn | 0.01728 | 0.379 | 0.02404 | 0.01981 | met |
| common_node_move | at most 5 | mV | schematic, bias core drawn | 0.334 | 0.231 | 0.234 | 0.536 | met |
| off_switch_margin | at least 0.3 | V | schematic, bias core drawn | 0.4766 | 0.3922 | 0.5255 | 0.5262 | met |
| voff_sag | at most 400 | mV | schematic, bias core drawn | 72.36 | 60.88 | 71.54 | 87.79 | met |
| voff_recovery | at most 0.1 | LSB | schematic, bias core and current array drawn |  | 0.0302 |  |  | met |
| gradient_linear_inl | at most 0.1 | LSB | model, bias core drawn | 0.02456 |  |  |  | met |
| gradient_bowl_inl | at most 0.1 | LSB | model, bias core drawn | 0.01023 |  |  |  | met |
| gradient_vdda_inl | at most 0.1 | LSB | model, bias core drawn | 0.000242 | 0.00024 | 0.00033 | 0.000225 | met |
| reset_release | 2.55 to 2.95 | V | schematic | 2.795 | 2.765 | 2.796 | 2.812 | met |
| reset_hysteresis | at least 50 | mV | schematic | 149.8 | 131.9 | 164.6 | 153.6 | met |
| reset_vddd_margin | at least 0 | V | schematic | 0.1708 | 0.1874 | 0.1195 | 0.1749 | met |
| reset_delay | 0.2 to 1 | us | schematic | 0.433 | 0.487 | 0.691 | 0.316 | met |
| reset_release_mismatch | 2.55 to 2.95 | V | schematic | 2.669 to 2.898 |  | 2.685 to 2.894 | 2.701 to 2.909 | met |
| reset_hysteresis_mismatch | at least 50 | mV | schematic | 143.1 to 156.5 |  | 157.4 to 171.5 | 146.6 to 160.7 | met |
| reset_vddd_margin_mismatch | at least 0 | V | schematic | 0.1565 to 0.1884 |  | 0.104 to 0.1368 | 1.32e-05 to 0.1951 | met |
| reset_delay_mismatch | 0.2 to 1 | us | schematic | 0.421 to 0.442 |  | 0.681 to 0.716 | 0.312 to 0.331 | met |
| reset_current | at most 30 | uA | schematic | 13.61 | 11.75 | 8.894 | 17.8 | met |
| unit_headroom | at most 1.9 | V | schematic, bias core and current array drawn | 1.063 | 1.067 | 1.14 | 1.029 | met |
| level_shifter_flip | at least 1 |  | schematic, bias core drawn | 1 | 1 | 1 | 1 | met |
| startup_peak | at most 0.44 | V | none | no value | no value | no value | no value | pending |
| startup_floor | at least 0 | V | none | no value | no value | no value | no value | pending |
| supply_loss_peak | at most 0.44 | V | schematic, bias core and current array drawn | 0.4032 | 0.4014 | 0.4009 | 0.4312 | met |
| supply_loss_floor | at least 0 | V | schematic, bias core and current array drawn | -0.007141 | -0.005992 | -0.009251 | -0.00434 | pending |
| enable_low_current | at most 50 | uA | none | no value | no value | no value | no value | no value: its run failed |
| vddd_loss_current | at most 50 | uA | schematic, bias core and current array drawn | 11.35 | 10.53 | 6.815 | 14.19 | met |

The start-up cases are in the Power-up section above. The trim code picked at tt is 16 at every point. SFDR reads 67.4 dB at every corner and seed because that is the quantisation limit of the 4096-point record: the ideal 8-bit staircase of the same codes gives 67.40 dB. The circuit's own margin shows in the largest spur of the model's output less that staircase, which lies 70.0 to 78.4 dB below the tone over the four corners and two seeds (own_spur_db of the spectrum bench, same run), set mostly by the remaining lead of the LSB lines over the MSB lines and by the difference of rising and falling steps. `make trim-yield` was last run on commit 393b762, whose cells are not recorded, and not on this run's cells: in its 40 fixed-seed samples full scale stayed within 2% at every corner and supply pair (doc/trim_yield.md). The reset rows and the last rows are budgets of the design plan held as rows of the project's own configuration.

## Curves

The curves are drawn by `python3 doc/plots.py` from the spec folder of the CI run of commit 343200b; the INL, DNL and spectrum plots are the model's, the others the transistors' with the bias core extracted.

![Full scale at every corner and supply pair, trimmed and at the default code](img/full_scale.png)

![INL and DNL of the model's dies at tt](img/inl_dnl_tt.png)

![Spectrum of the model's 0 dBFS tone at tt](img/spectrum_tt.png)

![Full-scale steps at ss_hot](img/step_ss_hot.png)

![Full-scale sine code at tt](img/sine_tt.png)

![Return ratio of the bias loop](img/loop_return.png)

![Start-up cases a and b at four corners, each from its own event](img/startup.png)

## Layout

The bias core is drawn (layout/bias_core.py): 51516 um2, 1347 fF of wiring capacitance in its
extraction, DRC clean in the kit's KLayout deck and matched to its schematic by LVS. The current
array is drawn (layout/current_array.py): 62446 um2, DRC clean and matched by LVS in
`signoff/daptrim_array.toml`, which also holds inl on the drawn array's extracted units alone.
The drivers, level shifters, clock buffer, VOFF buffer and power-on reset are simulated as
schematics, with estimated wiring on the reset line, the bias lines from the core to the array
and the output lines from the array to the pins.

![The drawn bias core](img/bias_core_layout.png)

![The drawn current array](img/current_array_layout.png)
