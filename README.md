# daptrim

daptrim is an 8-bit, 100 MS/s current-steering DAC macro on IHP SG13G2 for the analog video and test
output of an image-sensor SoC. Each output drives its own on-chip 100 ohm termination and 2 pF, and a
self-calibrating bias holds the differential full scale at 0.80 V from -40 to 125 C. An op-amp forces
the 1.2 V reference onto a bias resistor built from the same rppd unit as the terminations, so the
full scale is the reference times a resistor ratio times a transistor ratio, and the rppd spread
cancels. A 5-bit static trim, picked once at typical, takes out what remains.

```
 D[7:0] --> input register --> 4-to-15 MSB decoder --+         VDDA domain (3.0 to 3.6 V)
 CLK ---->  (VDDD, stdcells)   4-to-15 LSB decoder --+--> 30 level shifters --> 30 latched drivers --> 15 MSB cells (16 units)
 EN ----->  EN synchroniser                          |         ^ CKA, VOFF                           15 LSB cells (1 unit)
                                                     +-- CLK level shifter --> clock buffer --+             | VBP, VBC
 TRIM[4:0], EN --> level shifters --+                                                                       |
 VREF --> op-amp --> NMOS follower -+--> cascoded PMOS mirror master with trim slices ----------------------+
            ^            |          |                                          VBP --> VOFF buffer --> VOFF
            +---- RB <---+   bias resistor, rppd array with the OUTP and OUTN terminations (100 ohm each)
 VDDA, VDDD, EN --> power-on reset --> ENA (bias core, VOFF buffer, clock buffer), RSTA (drivers held at code 0)
```

## Results

Figures from `.ci/run` on a clean clone of commit b97ccdf with an empty HOME on 2026-12-23 (8 cores, 19 minutes 4 seconds of wall time, 119 minutes of CPU; last lines `SIGNOFF OPEN` for daptrim and `SIGNOFF PASS` for daptrim_bias). The whole-macro, loop and full-scale benches simulate the bias core as extracted from its drawing (capacitance only) and every other block as its schematic with estimated wire loads; inl, dnl and sfdr come from the model fed by block runs at the same corner and seed; the logic rows from Icarus and the kit's OpenROAD flow. Full-scale rows give the spread over the four supply pairs of each corner, model rows the spread over two seeds. Rows not met stand in `signoff/pending` with their reasons, and the datasheet (doc/datasheet.md) follows this table.

| row | limit | source | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|---|
| fs_trimmed, trimmed full scale (V) | 0.784 to 0.816 | extracted core | 0.7999 to 0.8000 | 0.8015 to 0.8017 | 0.7993 to 0.7994 | 0.7987 | met |
| fs_untrimmed, full scale at the default code, stretch (V) | 0.776 to 0.824 | extracted core | 0.7999 to 0.8000 | 0.8015 to 0.8017 | 0.7993 to 0.7994 | 0.7987 | met |
| model_fs, model against transistors on full scale (%) | at most 1 | model and extracted core | 0.084 | 0.006 | 0.055 | 0.106 | met |
| inl, 3-sigma INL, two seeds (LSB) | at most 0.5 | model | 0.132 to 0.137 | 0.115 to 0.120 | 0.151 to 0.157 | 0.145 to 0.151 | met |
| dnl, 3-sigma DNL, two seeds (LSB) | at most 0.3 | model | 0.093 to 0.099 | 0.082 to 0.086 | 0.107 to 0.113 | 0.103 to 0.109 | met |
| sfdr, SFDR, 0 dBFS 9.985 MHz, two seeds (dB) | at least 58 | model | 67.4 | 67.4 | 67.4 | 67.4 | met |
| sfdr_stretch, SFDR, stretch (dB) | at least 64 | model | 67.4 | 67.4 | 67.4 | 67.4 | met |
| settle, full-scale step to 0.5 LSB (ns) | at most 6 | extracted core |  | 3.29 |  |  | met |
| loop_pm, bias loop phase margin (deg) | at least 55 | extracted core | 82.6 | 81.3 | 83.6 | 83.5 | met |
| startup, start-up to 0.5 LSB (us) | at most 10 | extracted core | 0.57 | 0.74 | no value | no value | pending |
| function, codes walk error (LSB) | at most 0.5 | extracted core | 0.046 | 0.053 | 0.064 | 0.047 | met |
| function_typ, full-scale sine error (LSB) | at most 0.5 | extracted core | 0.019 |  |  |  | met |
| power, sine code (mW) | at most 36 | extracted core | 19.0 |  |  |  | met |
| logic_bench, logic bench failures | 0 | RTL and gates | 0 |  |  |  | met |
| logic_reset, outputs unknown after reset | 0 | RTL and gates | 0 |  |  |  | met |
| flow_violations, route violations | 0 | OpenROAD flow | 0 |  |  |  | met |
| setup_slack_slow, setup slack, slow (ns) | at least 0 | OpenROAD flow | 0.554 |  |  |  | met |
| hold_slack_slow, hold slack, slow (ns) | at least 0 | OpenROAD flow | 0.270 |  |  |  | met |
| setup_slack_fast, setup slack, fast (ns) | at least 0 | OpenROAD flow | 1.335 |  |  |  | met |
| hold_slack_fast, hold slack, fast (ns) | at least 0 | OpenROAD flow | 0.174 |  |  |  | met |
| on_gate_level, on gate 1 ns after it starts to fall (mV) | at most 10 | extracted core | 0.13 | 0.99 | 0.08 | 0.09 | met |
| common_node_move, on unit common node movement (mV) | at most 5 | extracted core | 3.76 | 3.42 | 2.75 | 4.05 | met |
| off_switch_margin, off switch below its threshold (V) | at least 0.3 | extracted core | 0.56 | 0.58 | 0.68 | 0.53 | met |
| voff_sag, VOFF sag, every driver flipping (mV) | at most 400 | extracted core | 184 | 26 | 166 | 214 | met |
| unit_headroom, unit headroom, common node (V) | at most 1.9 | extracted core | 1.06 | 1.07 | 1.14 | 1.03 | met |
| level_shifter_flip, level shifter flips at 1.08 V against 3.6 V | 1 | schematic | 1 | 1 | 1 | 1 | met |
| startup_peak, largest output at start-up (V) | at most 0.44 | extracted core | 0.474 | 0.519 | no value | no value | pending |
| startup_floor, lowest output at start-up (V) | at least 0 | extracted core | -0.020 | -0.013 | no value | no value | pending |

The trim code picked at tt is 16 at every point. The step at ss_hot splits into a clock path of 0.99 ns, a driver of 0.39 ns, a switch of 0.05 ns and an output of 1.86 ns; VOFF sags by 154 mV there and recovers at 19 mV/ns 4 ns after the edge. The last eight rows are budgets of the design plan held as rows of the project's own configuration. The start-up rows have no value at ss_cold and ff_cold because the supply-ramp deck stops there (note on balanced latches at power-up). The floor is the gate feedthrough of the full-scale write, which VOFF at 1.0 V and a half-width driver output stage reduced by about a third (note on the output floor). The specification check took 1043 s and the three faults 57 s; the longest single runs were the sine at tt (402 s) and the codes walk at ss_hot (387 s).

The bias core is drawn (`make layout`, picture in `doc/img/bias_core_layout.png`): 51516 um2 and
1347 fF of wiring capacitance, DRC clean and matched by LVS in `signoff/daptrim_bias.toml`,
which also holds loop_pm on the drawn core alone (81.3 deg). `make trim-yield` (run on commit 393b762, whose cells are those of the CI run above) trimmed 40 fixed-seed mismatch samples at tt; all 40 stay within 2% at every corner and supply pair, with full scale from 0.7973 to 0.8031 V and trim codes 13 to 17 (doc/trim_yield.md).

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

Three longer runs are make targets that CI does not call: `make crossings` reruns the crossings
outside the locked corners (doc/crossings.md), `make trim-yield` trims 40 mismatch samples
(doc/trim_yield.md), and `make supply-order` runs start-up case c, VDDD ramping with VDDA up, on
the whole macro at the four corners (doc/supply_order.md).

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
