# daptrim

daptrim is an 8-bit, 100 MS/s current-steering DAC macro on IHP SG13G2 for the analog video and test
output of an image-sensor SoC. Each output drives its own on-chip 100 ohm termination and 2 pF, and a
self-calibrating bias holds the differential full scale at 0.80 V from -40 to 125 C. An op-amp forces
the 1.2 V reference onto a bias resistor built from the same rppd unit as the terminations, so the
full scale is the reference times a resistor ratio times a transistor ratio, and the rppd spread
cancels. A 5-bit static trim, picked once at typical, takes out what remains.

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

## Results

Figures from `.ci/run` on a clean clone of commit 343200b with an empty HOME on 2026-12-24 (8 cores, 42 minutes 3 seconds of wall time, 296.6 minutes of CPU). That run ended `SIGNOFF OPEN` for daptrim and `SIGNOFF PASS` for daptrim_bias: startup_peak, startup_floor and supply_loss_floor are unmet and stand in `signoff/pending` with their reasons. The simulated column says, for each row, whether it comes from the model or the schematic and which drawn blocks its bench held: the bias core is simulated as extracted from its drawing (capacitance only), and every other block as its schematic with the planned array's routed wire loads (0.3 pF on each MSB gate line, 30 fF on each LSB line, 0.7 pF on each output line). inl, dnl and sfdr come from the model fed by block runs at the same corner and seed; the logic rows from Icarus and the kit's OpenROAD flow. Ranges are over the supply pairs and seeds of a corner, and for the four mismatch rows over 30 fixed-seed samples at each corner they name. The table is written by `python3 doc/results.py` from that run's values.

| row | limit | unit | simulated | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|---|---|
| fs_trimmed | 0.784 to 0.816 | V | schematic, bias core drawn | 0.7986 | 0.7997 to 0.7998 | 0.7979 | 0.7973 | met |
| fs_untrimmed | 0.776 to 0.824 | V | schematic, bias core drawn | 0.7986 | 0.7997 to 0.7998 | 0.7979 | 0.7973 | stretch, met |
| model_fs | at most 1 | % | schematic, bias core drawn | 0.0548 | 0.0553 | 0.0392 | 0.0711 | met |
| inl | at most 0.5 | LSB | model, bias core drawn | 0.1305 to 0.1336 | 0.1139 to 0.1171 | 0.1498 to 0.1526 | 0.144 to 0.147 | met |
| dnl | at most 0.3 | LSB | model, bias core drawn | 0.0924 to 0.096 | 0.0807 to 0.0842 | 0.1061 to 0.1097 | 0.102 to 0.1057 | met |
| sfdr | at least 58 | dB | model, bias core drawn | 67.4 to 67.41 | 67.41 to 67.42 | 67.42 to 67.43 | 67.41 to 67.42 | met |
| sfdr_stretch | at least 64 | dB | model, bias core drawn | 67.4 to 67.41 | 67.41 to 67.42 | 67.42 to 67.43 | 67.41 to 67.42 | stretch, met |
| settle | at most 6 | ns | schematic, bias core drawn |  | 3.617 |  |  | met |
| loop_pm | at least 55 | deg | schematic, bias core drawn | 82.62 | 81.27 | 83.64 | 83.52 | met |
| startup | at most 10 | us | schematic, bias core drawn | 0.8429 | 1.528 | 1.217 | 0.547 | met |
| function_typ | at most 0.5 | LSB | schematic, bias core drawn | 0.02137 |  |  |  | met |
| power | at most 36 | mW | schematic, bias core drawn | 19.49 |  |  |  | met |
| function | at most 0.5 | LSB | schematic, bias core drawn | 0.07193 | 0.07046 | 0.09046 | 0.06823 | met |
| logic_bench | at most 0 |  | configured | 0 |  |  |  | met |
| logic_reset | at most 0 |  | configured | 0 |  |  |  | met |
| flow_violations | at most 0 |  | configured | 0 |  |  |  | met |
| setup_slack_slow | at least 0 | ns | configured | 0.5617 |  |  |  | met |
| hold_slack_slow | at least 0 | ns | configured | 0.2666 |  |  |  | met |
| setup_slack_fast | at least 0 | ns | configured | 1.34 |  |  |  | met |
| hold_slack_fast | at least 0 | ns | configured | 0.1823 |  |  |  | met |
| on_gate_level | at most 10 | mV | schematic, bias core drawn | 0.1906 | 0.6654 | 0.1272 | 0.05421 | met |
| common_node_move | at most 5 | mV | schematic, bias core drawn | 0.569 | 4.726 | 0.546 | 0.283 | met |
| off_switch_margin | at least 0.3 | V | schematic, bias core drawn | 0.4766 | 0.3922 | 0.5255 | 0.5262 | met |
| voff_sag | at most 400 | mV | schematic, bias core drawn | 72.45 | 60.91 | 71.62 | 87.87 | met |
| voff_recovery | at most 0.1 | LSB | schematic, bias core drawn |  | 0.06458 |  |  | met |
| reset_release | 2.55 to 2.95 | V | schematic | 2.795 | 2.765 | 2.796 | 2.812 | met |
| reset_hysteresis | at least 50 | mV | schematic | 149.8 | 131.9 | 164.6 | 153.6 | met |
| reset_vddd_margin | at least 0 | V | schematic | 0.1708 | 0.1874 | 0.1195 | 0.1749 | met |
| reset_delay | 0.2 to 1 | us | schematic | 0.433 | 0.487 | 0.691 | 0.316 | met |
| reset_release_mismatch | 2.55 to 2.95 | V | schematic | 2.669 to 2.898 |  | 2.685 to 2.894 | 2.701 to 2.909 | met |
| reset_hysteresis_mismatch | at least 50 | mV | schematic | 143.1 to 156.5 |  | 157.4 to 171.5 | 146.6 to 160.7 | met |
| reset_vddd_margin_mismatch | at least 0 | V | schematic | 0.1565 to 0.1884 |  | 0.104 to 0.1368 | 1.32e-05 to 0.1951 | met |
| reset_delay_mismatch | 0.2 to 1 | us | schematic | 0.421 to 0.442 |  | 0.681 to 0.716 | 0.312 to 0.331 | met |
| reset_current | at most 30 | uA | schematic | 13.61 | 11.75 | 8.894 | 17.8 | met |
| unit_headroom | at most 1.9 | V | schematic, bias core drawn | 1.063 | 1.067 | 1.141 | 1.029 | met |
| level_shifter_flip | at least 1 |  | schematic, bias core drawn | 1 | 1 | 1 | 1 | met |
| startup_peak | at most 0.44 | V | schematic, bias core drawn | 0.5232 | 0.5387 | 0.5522 | 0.5037 | pending |
| startup_floor | at least 0 | V | schematic, bias core drawn | -0.0002364 | -0.0002207 | -0.0003808 | -0.000269 | pending |
| supply_loss_peak | at most 0.44 | V | schematic, bias core drawn | 0.4027 | 0.4014 | 0.4009 | 0.422 | met |
| supply_loss_floor | at least 0 | V | schematic, bias core drawn | -0.007898 | -0.006438 | -0.01305 | -0.008849 | pending |
| enable_low_current | at most 50 | uA | schematic, bias core drawn | 32.96 | 34.04 | 27.86 | 36.51 | met |
| vddd_loss_current | at most 50 | uA | schematic, bias core drawn | 11.35 | 10.52 | 6.812 | 14.18 | met |

The start-up cases are in the datasheet's Power-up section.

The bias core and the current array are drawn (`make layout`, pictures in `doc/img/`). The bias
core takes 51516 um2 with 1347 fF of wiring capacitance, DRC clean and matched by LVS in
`signoff/daptrim_bias.toml`, which also holds loop_pm on the drawn core alone. The array takes
62446 um2, 16 by 16 unit sites in a ring of dummies, in the symmetric switching order of
`model/array_order.py`. `signoff/daptrim_array.toml` holds it DRC clean, matched by LVS, with inl
from a mismatch run of its extracted units on the drawn bias core, and a planted crossing of two
MSB cells' gate lines that LVS must catch. The gradient rows hold the drawn order under a 1%
linear gradient, a 1% bowl and the drop across the drawn VDDA grid; the datasheet gives it beside
a row-by-row and a raster order. `make trim-yield` was last run on commit 393b762, whose cells
are not recorded, and not on the cells of this run; there all 40 fixed-seed samples stayed within
2% at every corner and supply pair (doc/trim_yield.md). The trim steps between neighbouring codes
lie within 0.353% to 0.454% of 0.80 V at tt (doc/trim_law.md), a run on the schematic array.

## Pins

| pin | domain | function |
|---|---|---|
| VDDA, VSSA | 3.0 to 3.6 V | bias, current array, drivers, level shifters, clock buffer |
| VDDD, VSSD | 1.08 to 1.32 V | input register, decoders, EN synchroniser |
| CLK | VDDD | 100 MHz sample clock; the code is taken on the rising edge and reaches the drivers on the falling edge |
| D[7:0] | VDDD | offset binary code, 0 gives -0.40 V and 255 gives +0.40 V differential |
| TRIM[4:0] | VDDD | static gain trim, default 10000 |
| EN | VDDD | high enables; low powers the bias down, parks the array current at zero and resets the logic |
| VREF | analog | 1.2 V reference, one op-amp gate, no DC current |
| OUTP, OUTN | analog | 0 to 0.40 V each, into the macro's own 100 ohm and 2 pF |

A power-on reset supervises both supplies: while VDDA is below its release level (2.55 to 2.95 V)
or VDDD is too low for the level shifters, and for a delay after both are good, it powers the
bias down and holds every driver at code 0. The output is defined from the first falling CLK edge
after the reset releases; the clock may run throughout. With VDDD removed while VDDA stays up,
the reset powers the macro down on its own (datasheet, Power-up, supervision and enable).

## Set-up

The project needs these tools on the PATH: ngspice (45), Yosys with read_slang, Icarus Verilog
(iverilog, vvp), OpenROAD with the OpenROAD flow scripts at `$FLOW_HOME` (default `/opt/orfs/flow`),
Python 3 with the klayout module, and `signoff`, the sign-off command of this design flow, which
judges every bench against the locked limits. The IHP SG13G2 PDK must be under `$PDK_ROOT`
(default `/opt/pdk`). Python's numpy, scipy, pytest and matplotlib are installed by `make setup`.

Run the whole macro at typical (synthesises the logic, draws the bias core, then runs the
full-scale sine through signoff):

    make setup typical

Run the tests (logic synthesis, the drawn core, deck generation check and pytest):

    make setup test

CI (`.ci/run`) installs its packages, runs `make setup test`, then `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, with its reason.

Four longer runs are make targets that CI does not call: `make crossings` reruns the crossings
outside the locked corners (doc/crossings.md), `make trim-law` measures full scale at every trim
code at tt (doc/trim_law.md), `make trim-yield` trims 40 mismatch samples (doc/trim_yield.md),
and `make supply-order` runs start-up case c, VDDD ramping with VDDA up, on the whole macro at
the four corners (doc/supply_order.md).

## Layout of the repository

| folder | holds |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top (`daptrim.spice`) |
| rtl/ | the SystemVerilog logic |
| logic/ | its synthesis script, the netlist writer, its Icarus bench and its OpenROAD flow set-up |
| layout/ | the script that draws the bias core, and the one that draws its picture |
| benches/ | ngspice decks, the deck generator, the command and post scripts, and the crossing rerun |
| model/ | the model (die linearity, full scale, spectrum), measurement code and the trim procedure |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests, own cases, planted faults |
| doc/ | datasheet, design review, crossings, design notes |
