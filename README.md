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

Figures from `signoff run signoff/daptrim.toml` on 2026-12-22 (work tree at commit daf390a), all on the schematic; startup figures are that run's records read again by the corrected `benches/post.py`. Rows not built yet stand in `signoff/pending`.

| row | limit | tt | ss_hot | ss_cold | ff_cold | status |
|---|---|---|---|---|---|---|
| function_typ, sine error (LSB) | at most 0.5 | 0.026 | | | | met |
| power, sine code (mW) | at most 36 | 21.3 | | | | met |
| function, codes walk error (LSB) | at most 0.5 | 0.040 | run stopped at t = 0 | 0.017 | not finished in that run | pending |
| loop_pm, bias loop (deg) | at least 55 | 81.4 | 80.8 | 81.8 | 81.6 | met |
| startup (us) | at most 10 | 1.53 | 1.53 | 1.53 | 1.53 | met |
| settle, full-scale step (ns) | at most 6 | | 17.96 | | | pending |
| fs_trimmed, fs_untrimmed | 0.784 to 0.816 V | static solve does not converge | | | | pending |
| full scale from the sine and codes fits (V) | 0.80 nominal | 0.800 | 0.802 (step) | 0.800 | | information |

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
