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

A power-on reset supervises both supplies: while VDDA is below its release level (2.55 to 2.95 V,
read in a 1 ms VDDA ramp with the comparator's lag; a faster ramp releases at a higher VDDA and
later than the stated delay) or VDDD is too low for the level shifters, and for a delay after
both are good, it powers the bias down and holds every driver at code 0. The output is defined
from the first falling CLK edge after the reset releases; the clock may run throughout. With
VDDD removed while VDDA stays up, the reset powers the macro down on its own (datasheet,
Power-up, supervision and enable).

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
