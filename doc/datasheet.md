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
 CLK ---->  (VDDD, stdcells)   4-to-15 LSB decoder --+--> 30 level shifters --> 30 latched drivers --> 15 MSB cells (16 units)
 EN ----->  EN synchroniser                          |         ^ CKA, VOFF                           15 LSB cells (1 unit)
                                                     +-- CLK level shifter --> clock buffer --+             | VBP, VBC
 TRIM[4:0], EN --> level shifters --+                                                                       |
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
1.4 ns at ss_hot (clock path 0.99 ns, driver 0.39 ns, switch 0.07 ns), and the
output then settles to 0.5 LSB within 1.76 ns more. Taking the lines on the falling edge leaves
about 4 ns of setup and hold on every path, whatever the clock path delay. In the kit's OpenROAD
flow with a 5% derate, the logic's worst setup slack against a 3 ns budget before the falling edge
is 0.55 ns at the slow corner and its worst hold slack 0.17 ns at the fast one.

## Gain and trim

    VFS = 2 * 255 * VREF * (W_U / W_M) * (RT / RB) = 0.80 V

RB is seventeen 500 ohm rppd units in series and each termination five in parallel, laid out in
one common-centroid array with dummies at its edges, so RB/RT = 85. IB = VREF/RB is 141 uA at tt,
and each unit copies 15.69 uA of it. The master width is W_M (1.0661 - 0.004016 k) for trim code
k: a fixed part drawn in fingers as wide as the unit source, and five binary slices of 0.4016% of
W_M, each switched in when its trim bit is 0. The gain runs from -6.2% at code 0 to +6.2% at code
31, in steps of 0.38% to 0.43%; code 16 (10000) is the default.

The trim is picked once, at typical and 27 C: measure codes 0 and 255 at the default code,
predict the code from the slice ratios, measure again, and move one step if that comes closer
(`model/trim.py`). The code is then held over supply and temperature.

## Power-up, supervision and enable

A power-on reset in the VDDA domain supervises both supplies. It holds RSTA high, and the bias
core's enable ENA low, while VDDA is below its release level or VDDD is too low for the level
shifters, and for a delay after both are good. VDDD-good comes from a replica level shifter with
a half-width input device, so it flips only after every real shifter can. While RSTA is high the
bias core, the VOFF buffer and the clock buffer are powered down, VBC is held near its operating
level, and every driver latch, master and slave, is held at code 0; the reset gates each master's
write clock rather than overpowering it, because without VDDD the clock shifter holds CKA high.
A VDDA dip below the release level resets the macro, and it starts again as after a ramp.

The output is defined from the first falling CLK edge after the reset releases, which writes the
code that the logic holds; the clock may run throughout. EN low powers the bias down (VBP to
VDDA, VOFF to VSSA), parks the clock buffer, parks the array current at zero and resets the
logic; after EN rises the bias restarts by itself, because the op-amp's tail is set by its own
resistor and has no zero-current state. With VDDD removed while VDDA stays up, the reset
powers the macro down on its own.

@@STARTUP@@

Every full-scale write pulls the rising output briefly below VSSA, because the on gates fall
through the off part of their swing, about 1.0 V from VOFF to VSSA, before their switches conduct,
and draw charge from the output through the gate-drain overlap: @@STEPDIP@@ in the step bench at
ss_hot. The same glitch, smaller because IB is still coming up, is the start-up floor below, and
at VDDD loss the reset's write of code 0 dips the outputs likewise.

## Specifications

Every figure is from `.ci/run` on a clean clone of commit b97ccdf (2026-12-23), except the schematic column (bias core as its schematic). Its loop_pm figures are from `signoff sim signoff/daptrim.toml loop --schematic` at each corner on commit 393b762, whose cells are those of b97ccdf. Its full-scale figures are from `... fs_trim --schematic` on commit 425b85f, before VOFF moved to 1.0 V and the driver's output stage was halved, because on 393b762 that bench stops at once in ngspice's KLU solver with the schematic core (note on KLU and the schematic core); on the extracted core the same change moved the full-scale range of each corner by 0.0004 V at most. The extracted-core column simulates the bias core as extracted from its drawing and every other block as its schematic. min and max are over the four corners (tt, ss_hot at 3.0 V, ss_cold at 3.0 V, ff_cold at 3.6 V), the supply pairs of each and, for model rows, two mismatch seeds; the middle figure is tt.

| row | limit | model (min / tt / max) | schematic (min / tt / max) | extracted core (min / tt / max) | status |
|---|---|---|---|---|---|
| fs_trimmed, trimmed full scale (V) | 0.784 to 0.816 |  | 0.7988 / 0.8001 / 0.8020 | 0.7987 / 0.8000 / 0.8017 | met |
| fs_untrimmed, full scale at the default code, stretch (V) | 0.776 to 0.824 | 0.7995 / 0.8006 / 0.8017 | 0.7988 / 0.8001 / 0.8020 | 0.7987 / 0.8000 / 0.8017 | met |
| model_fs, model against transistors on full scale (%) | at most 1 |  |  | 0.006 / 0.084 / 0.106 | met |
| inl, 3-sigma INL, two seeds (LSB) | at most 0.5 | 0.115 / 0.134 / 0.157 |  |  | met |
| dnl, 3-sigma DNL, two seeds (LSB) | at most 0.3 | 0.082 / 0.096 / 0.113 |  |  | met |
| sfdr, SFDR, 0 dBFS 9.985 MHz, two seeds (dB) | at least 58 | 67.4 / 67.4 / 67.4 |  |  | met |
| sfdr_stretch, SFDR, stretch (dB) | at least 64 | 67.4 / 67.4 / 67.4 |  |  | met |
| settle, full-scale step to 0.5 LSB (ns) | at most 6 |  |  | 3.29 at ss_hot, where the row is set | met |
| loop_pm, bias loop phase margin (deg) | at least 55 |  | 83.3 / 84.8 / 86.0 | 81.3 / 82.6 / 83.6 | met |
| startup, start-up to 0.5 LSB (us) | at most 10 |  |  | 0.57 / 0.57 / 0.74 (tt and ss_hot only) | pending |
| function, codes walk error (LSB) | at most 0.5 |  |  | 0.046 / 0.046 / 0.064 | met |
| function_typ, full-scale sine error (LSB) | at most 0.5 |  |  | 0.019 / 0.019 / 0.019 | met |
| power, sine code (mW) | at most 36 |  |  | 19.0 / 19.0 / 19.0 | met |
| logic_bench, logic bench failures | 0 |  |  | 0 (RTL and gates) | met |
| logic_reset, outputs unknown after reset | 0 |  |  | 0 (RTL and gates) | met |
| flow_violations, route violations | 0 |  |  | 0 (OpenROAD flow) | met |
| setup_slack_slow, setup slack, slow (ns) | at least 0 |  |  | 0.554 (OpenROAD flow) | met |
| hold_slack_slow, hold slack, slow (ns) | at least 0 |  |  | 0.270 (OpenROAD flow) | met |
| setup_slack_fast, setup slack, fast (ns) | at least 0 |  |  | 1.335 (OpenROAD flow) | met |
| hold_slack_fast, hold slack, fast (ns) | at least 0 |  |  | 0.174 (OpenROAD flow) | met |
| on_gate_level, on gate 1 ns after it starts to fall (mV) | at most 10 |  |  | 0.08 / 0.13 / 0.99 | met |
| common_node_move, on unit common node movement (mV) | at most 5 |  |  | 2.75 / 3.76 / 4.05 | met |
| off_switch_margin, off switch below its threshold (V) | at least 0.3 |  |  | 0.53 / 0.56 / 0.68 | met |
| voff_sag, VOFF sag, every driver flipping (mV) | at most 400 |  |  | 26 / 184 / 214 | met |
| unit_headroom, unit headroom, common node (V) | at most 1.9 |  |  | 1.03 / 1.06 / 1.14 | met |
| level_shifter_flip, level shifter flips at 1.08 V against 3.6 V | 1 |  | 1 / 1 / 1 |  | met |
| startup_peak, largest output at start-up (V) | at most 0.44 |  |  | 0.474 / 0.474 / 0.519 (tt and ss_hot only) | pending |
| startup_floor, lowest output at start-up (V) | at least 0 |  |  | -0.020 / -0.020 / -0.013 (tt and ss_hot only) | pending |

The trim code picked at tt is 16 at every point. The start-up rows have no value at ss_cold and ff_cold, where the supply-ramp deck stops. In 40 fixed-seed mismatch samples, each trimmed at tt, full scale stays within 2% at every corner and supply pair, from 0.7973 to 0.8031 V with trim codes 13 to 17 (`make trim-yield` on commit 393b762, doc/trim_yield.md). The step at ss_hot splits into a clock path of 0.99 ns, a driver of 0.39 ns, a switch of 0.05 ns and an output of 1.86 ns; VOFF sags by 154 mV there and recovers at 19 mV/ns 4 ns after the edge. The last eight rows are budgets of the design plan held as rows of the project's own configuration.

## Curves

The curves are drawn by `python3 doc/plots.py` from the spec folder of the CI run of commit b97ccdf; the INL, DNL and spectrum plots are the model's, the others the transistors' with the bias core extracted.

![Full scale at every corner and supply pair, trimmed and at the default code](img/full_scale.png)

![INL and DNL of the model's dies at tt](img/inl_dnl_tt.png)

![Spectrum of the model's 0 dBFS tone at tt](img/spectrum_tt.png)

![Full-scale steps at ss_hot](img/step_ss_hot.png)

![Full-scale sine code at tt](img/sine_tt.png)

![Return ratio of the bias loop](img/loop_return.png)

## Layout

The bias core is drawn (layout/bias_core.py): 51516 um2, 1347 fF of wiring capacitance in its
extraction, DRC clean in the kit's KLayout deck and matched to its schematic by LVS. The other
blocks are simulated as schematics with estimated wire loads.

![The drawn bias core](img/bias_core_layout.png)
