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
```

## Results

Every figure below is on the schematic, from `.ci/run` on a clean clone of commit 93ee253 with an
empty HOME on 2026-12-23 (8 cores, 17 minutes of wall time, 97 minutes of CPU, last line of the
sign-off `SIGNOFF OPEN`). Full-scale rows give the spread over the four supply pairs of each corner.
Rows not built yet, and rows not met, stand in `signoff/pending` with their reasons.

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| fs_trimmed, trimmed full scale (V) | 0.784 to 0.816 | 0.7997 to 0.7998 | 0.7989 to 0.7991 | 0.8003 to 0.8004 | 0.8010 | met |
| fs_untrimmed, stretch (V) | 0.776 to 0.824 | 0.8007 to 0.8008 | 0.8008 to 0.8010 | 0.8007 to 0.8008 | 0.8011 | met |
| settle, full-scale step (ns) | at most 6 | | 3.16 | | | met |
| loop_pm, bias loop (deg) | at least 55 | 84.8 | 83.2 | 85.7 | 85.9 | met |
| startup (us) | at most 10 | 0.56 | 0.73 | no value | no value | pending |
| function, codes walk error (LSB) | at most 0.5 | 0.008 | 0.007 | 0.003 | 0.008 | met |
| function_typ, sine error (LSB) | at most 0.5 | 0.007 | | | | met |
| power, sine code (mW) | at most 36 | 19.1 | | | | met |
| on gate 1 ns after it starts to fall (mV) | at most 10 | 0.10 | 0.54 | 0.07 | 0.07 | met |
| on unit's common node movement (mV) | at most 5 | 3.59 | 3.32 | 2.72 | 3.84 | met |
| off switch below its threshold (V) | at least 0.3 | 0.84 | 0.88 | 0.97 | 0.78 | met |
| VOFF sag, every driver flipping (mV) | at most 400 | 282 | 38 | 237 | 351 | met |
| unit headroom, common node (V) | at most 1.9 | 1.06 | 1.07 | 1.14 | 1.03 | met |
| largest output at start-up (V) | at most 0.44 | 0.497 | 0.515 | no value | no value | pending |
| lowest output at start-up (V) | at least 0 | -0.030 | -0.019 | no value | no value | pending |

The trim code picked at tt is 15 at every point. The step at ss_hot splits into a clock path of
0.99 ns, a driver of 0.39 ns, a switch of 0.07 ns and an output of 1.71 ns, and VOFF sags by 225 mV
there and recovers at 23 mV/ns 4 ns after the edge. The start-up rows have no value at ss_cold and
ff_cold because the supply-ramp deck stops there (see the note on balanced latches at power-up).
The last five rows are budgets of the design plan held as rows of the project's own
configuration. The level shifter's flip row was added after that run.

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

The driver latches wake at code 0 as VDDA comes up, but the output is defined only from the first
falling CLK edge after VDDA is up, so a code must be clocked in after power-up.

## Set-up

The project needs these tools on the PATH: ngspice (45), Yosys with read_slang, and `signoff`, the
sign-off command of this design flow, which judges every bench against the locked limits. The IHP
SG13G2 PDK must be under `$PDK_ROOT` (default `/opt/pdk`). Python 3 with numpy, scipy, pytest and
matplotlib is installed by `make setup`.

Run the whole macro at typical (synthesises the logic, then the full-scale sine through signoff):

    make setup typical

Run the tests (logic synthesis, deck generation check and pytest):

    make setup test

CI (`.ci/run`) installs its packages, runs `make setup test`, then `signoff run` on every
configuration in `signoff/`, and prints `signoff/pending`. Only a run whose last line is
`SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in
`signoff/pending`, with its reason.

The crossings outside the locked corners (doc/crossings.md) are rerun by hand with
`make crossings`, which CI does not call.

## Layout of the repository

| folder | holds |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top (`daptrim.spice`) |
| rtl/ | the SystemVerilog logic |
| logic/ | its synthesis script and the netlist writer |
| benches/ | ngspice decks, the deck generator, the command and post scripts, and the crossing rerun |
| model/ | measurement code and the trim procedure |
| signoff/ | the configuration, the locked limits and the pending list |
| tests/ | pytest tests, own cases, planted faults |
| doc/ | datasheet, design review, crossings, design notes |
