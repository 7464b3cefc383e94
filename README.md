# daptrim

daptrim is an 8-bit, 100 MS/s current-steering DAC macro on IHP SG13G2 for the analog video and test
output of an image-sensor SoC. Each output drives its own on-chip 100 ohm termination and 2 pF, and a
self-calibrating bias holds the differential full scale at 0.80 V from -40 to 125 C. An op-amp forces
the 1.2 V reference onto a bias resistor built from the same rppd unit as the terminations, so the
full scale is the reference times a resistor ratio times a transistor ratio, and the rppd spread
cancels. A 5-bit static trim, picked once at typical, takes out what remains.

```
 D[7:0] --> input register --> 4-to-15 MSB decoder --+         VDDA domain (3.0 to 3.6 V)
 CLK ---->  (VDDD, stdcells)   4-to-15 LSB decoder --+--> 30 input buffers and level shifters --> 30 latched drivers --> 15 MSB cells (16 units)
 EN ----->  EN synchroniser                          |         ^ CKA, VOFF                                            15 LSB cells (1 unit)
                                                     +-- CLK input buffer and level shifter --> clock buffer --+             | VBP, VBC
 TRIM[4:0], EN --> input buffers and level shifters --+                                                                     |
 VREF --> op-amp --> NMOS follower -+--> cascoded PMOS mirror master with trim slices ----------------------+
            ^            |          |                                          VBP --> VOFF buffer --> VOFF
            +---- RB <---+   bias resistor, rppd array with the OUTP and OUTN terminations (100 ohm each)
 VDDA, VDDD, EN --> power-on reset --> ENA (bias core, VOFF buffer, clock buffer), RSTA (drivers held at code 0)
```

## Results

Figures from `.ci/run` on a clean clone of commit bccac9f with an empty HOME on 2026-12-24 (8 cores, 28 minutes 44 seconds of wall time, 208.3 minutes of CPU). That run ended `SIGNOFF OPEN` for daptrim and `SIGNOFF PASS` for daptrim_bias: startup_peak, startup_floor and supply_loss_floor are unmet and stand in `signoff/pending` with their reasons. The whole-macro, loop and full-scale benches simulate the bias core as extracted from its drawing (capacitance only) and every other block as its schematic with estimated wire loads; inl, dnl and sfdr come from the model fed by block runs at the same corner and seed; the logic rows from Icarus and the kit's OpenROAD flow. Ranges are over the supply pairs and seeds of a corner, and for the four mismatch rows over 30 fixed-seed samples at tt. The table is written by `python3 doc/results.py` from that run's values.

| row | limit | unit | simulated | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|---|---|
| fs_trimmed | 0.784 to 0.816 | V | schematic | 0.7999 to 0.8 | 0.8015 to 0.8017 | 0.7993 to 0.7994 | 0.7986 to 0.7993 | met |
| fs_untrimmed | 0.776 to 0.824 | V | schematic | 0.7999 to 0.8 | 0.8015 to 0.8017 | 0.7993 to 0.7994 | 0.7986 to 0.7993 | stretch, met |
| model_fs | at most 1 | % | schematic | 0.0843 | 0.0057 | 0.0554 | 0.0332 | met |
| inl | at most 0.5 | LSB | schematic | 0.1304 to 0.135 | 0.1141 to 0.1182 | 0.1494 to 0.1544 | 0.1437 to 0.1487 | met |
| dnl | at most 0.3 | LSB | schematic | 0.0924 to 0.0971 | 0.0808 to 0.085 | 0.1058 to 0.111 | 0.1018 to 0.1069 | met |
| sfdr | at least 58 | dB | schematic | 67.41 to 67.42 | 67.39 to 67.4 | 67.41 to 67.42 | 67.41 | met |
| sfdr_stretch | at least 64 | dB | schematic | 67.41 to 67.42 | 67.39 to 67.4 | 67.41 to 67.42 | 67.41 | stretch, met |
| settle | at most 6 | ns | schematic |  | 3.289 |  |  | met |
| loop_pm | at least 55 | deg | schematic | 82.62 | 81.27 | 83.64 | 83.52 | met |
| startup | at most 10 | us | schematic | 0.7466 | 1.497 | 1.077 | 0.4691 | met |
| function_typ | at most 0.5 | LSB | schematic | 0.01904 |  |  |  | met |
| power | at most 36 | mW | schematic | 19.06 |  |  |  | met |
| function | at most 0.5 | LSB | schematic | 0.04651 | 0.04904 | 0.06331 | 0.04812 | met |
| logic_bench | at most 0 |  | configured | 0 |  |  |  | met |
| logic_reset | at most 0 |  | configured | 0 |  |  |  | met |
| flow_violations | at most 0 |  | configured | 0 |  |  |  | met |
| setup_slack_slow | at least 0 | ns | configured | 0.5543 |  |  |  | met |
| hold_slack_slow | at least 0 | ns | configured | 0.2703 |  |  |  | met |
| setup_slack_fast | at least 0 | ns | configured | 1.335 |  |  |  | met |
| hold_slack_fast | at least 0 | ns | configured | 0.1743 |  |  |  | met |
| on_gate_level | at most 10 | mV | schematic | 0.1318 | 0.9962 | 0.08016 | 0.08591 | met |
| common_node_move | at most 5 | mV | schematic | 3.732 | 3.403 | 2.753 | 3.994 | met |
| off_switch_margin | at least 0.3 | V | schematic | 0.562 | 0.5756 | 0.6751 | 0.5275 | met |
| voff_sag | at most 400 | mV | schematic | 183.6 | 24.6 | 166.4 | 213.9 | met |
| reset_release | 2.55 to 2.95 | V | schematic | 2.795 | 2.764 | 2.796 | 2.812 | met |
| reset_hysteresis | at least 50 | mV | schematic | 149.8 | 131.9 | 164.6 | 153.6 | met |
| reset_vddd_margin | at least 0 | V | schematic | 0.1711 | 0.188 | 0.1178 | 0.1749 | met |
| reset_delay | 0.2 to 1 | us | schematic | 0.434 | 0.493 | 0.697 | 0.316 | met |
| reset_release_mismatch | 2.55 to 2.95 | V | schematic | 2.699 to 2.88 |  |  |  | met |
| reset_hysteresis_mismatch | at least 50 | mV | schematic | 146.4 to 158.3 |  |  |  | met |
| reset_vddd_margin_mismatch | at least 0 | V | schematic | 0.1557 to 0.19 |  |  |  | met |
| reset_delay_mismatch | 0.2 to 1 | us | schematic | 0.422 to 0.44 |  |  |  | met |
| reset_current | at most 30 | uA | schematic | 13.61 | 11.75 | 8.894 | 17.8 | met |
| unit_headroom | at most 1.9 | V | schematic | 1.063 | 1.067 | 1.141 | 1.03 | met |
| level_shifter_flip | at least 1 |  | schematic | 1 | 1 | 1 | 1 | met |
| startup_peak | at most 0.44 | V | schematic | 0.5248 | 0.5402 | 0.5542 | 0.5052 | pending |
| startup_floor | at least 0 | V | schematic | -0.00176 | -0.0008586 | -0.003072 | -0.004044 | pending |
| supply_loss_peak | at most 0.44 | V | schematic | 0.4019 | 0.402 | 0.4011 | 0.4057 | met |
| supply_loss_floor | at least 0 | V | schematic | -0.01152 | -0.008874 | -0.0111 | -0.0152 | pending |
| enable_low_current | at most 50 | uA | schematic | 32.62 | 32.9 | 28.99 | 36.6 | met |
| vddd_loss_current | at most 50 | uA | schematic | 11.35 | 10.51 | 6.812 | 14.18 | met |

The start-up cases are in the datasheet's Power-up section.

The bias core is drawn (`make layout`, picture in `doc/img/bias_core_layout.png`): 51516 um2 and
1347 fF of wiring capacitance, DRC clean and matched by LVS in `signoff/daptrim_bias.toml`,
which also holds loop_pm on the drawn core alone (81.3 deg). `make trim-yield` (run on commit 393b762, before the power-on reset, the driver reset and the VOFF buffer's power-down came in, and not run since) trimmed 40 fixed-seed mismatch samples at tt; all 40 stay within 2% at every corner and supply pair, with full scale from 0.7973 to 0.8031 V and trim codes 13 to 17 (doc/trim_yield.md).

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
