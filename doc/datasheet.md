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
 CLK ---->  (VDDD, stdcells)   4-to-15 LSB decoder --+--> 30 input buffers and level shifters --> 30 latched drivers --> 15 MSB cells (16 units)
 EN ----->  EN synchroniser                          |         ^ CKA, VOFF                                            15 LSB cells (1 unit)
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
W_M, each switched in when its trim bit is 0. A narrow PMOS carries the current of one about
0.099 um wider, so each slice is drawn that much narrower than its share and the slices' currents
keep the binary ratio. Code 16 (10000) is the default.

The trim law at tt, 27 C, 3.3 V and 1.2 V runs from 0.7519 V at code 0 to 0.8518 V at code 31, with
0.8004 V at code 16. Every step between neighbouring codes lies within 0.354% and 0.455% of 0.80 V,
against a limit of 0.3 to 0.5%, and the steps grow with the code because full scale goes as 1/W_M.
The whole law is in doc/trim_law.md, from `make trim-law` (the analog part with the bias core
extracted, one static deck a code).

The trim is picked once, at typical and 27 C: measure codes 0 and 255 at the default code,
predict the code from the slice ratios, measure again, and move one step if that comes closer
(`model/trim.py`). The code is then held over supply and temperature.

## Power-up, supervision and enable

A power-on reset in the VDDA domain supervises both supplies. It holds RSTA high, and the bias
core's enable ENA low, while VDDA is below its release level or VDDD is too low for the level
shifters, and for a delay after both are good. VDDD-good comes from a replica level shifter with
a half-width input device, so it flips only after every real shifter can. While RSTA is high the
bias core, the VOFF buffer and the clock buffer are powered down (VBP at VDDA, VOFF at VSSA, CKA
parked low), and every driver latch, master and slave, is held at code 0; the reset gates each master's
write clock rather than overpowering it, because without VDDD the clock shifter holds CKA high.
A VDDA dip below the release level resets the macro, and it starts again as after a ramp.

The output is defined from the first falling CLK edge after the reset releases, which writes the
code that the logic holds; the clock may run throughout. EN low powers the bias down (VBP to
VDDA, VOFF to VSSA), parks the clock buffer, parks the array current at zero and resets the
logic; after EN rises the bias restarts by itself, because the op-amp's tail is set by its own
resistor and has no zero-current state. With VDDD removed while VDDA stays up, the reset
powers the macro down on its own.

The start-up cases of the startup and supply_loss benches and the reset's own bench, from the CI run of bccac9f (every block as its schematic, the bias core extracted from its drawing in the start-up cases; the analog part below the logic for a and b, the whole macro for d; a: EN falls and rises with both supplies up; b: VDDA ramps from 0 in 1 us with VDDD and EN up; d: VDDD removed while running, the clock stopped high first). Over 30 fixed-seed mismatch samples at tt the release level spans 2.699 to 2.880 V (sigma 47 mV), the hysteresis 146 to 158 mV and the delay 0.42 to 0.44 us. Case c (VDDD ramping with VDDA up, on the whole macro) is in doc/supply_order.md, from a run before the reset's comparator was enlarged: it settles 0.827 us (tt) and 1.127 us (ss_hot) after VDDD passes 90%, and at ss_cold and ff_cold the simulator stopped.

| figure | tt | ss_hot | ss_cold | ff_cold |
|---|---|---|---|---|
| a: settling from EN's rise (us) | 0.569 | 0.739 | 0.585 | 0.460 |
| a: VDDA current with EN low (uA) | 32.6 | 32.9 | 29.0 | 36.6 |
| a: largest output (V) | 0.431 | 0.433 | 0.430 | 0.430 |
| a: lowest output (mV) | -1.34 | -0.76 | -1.22 | -4.04 |
| b: settling from VDDA at 90% (us) | 0.747 | 1.497 | 1.077 | 0.469 |
| b: largest output (V) | 0.525 | 0.540 | 0.554 | 0.505 |
| b: lowest output (mV) | -1.76 | -0.86 | -3.07 | -2.31 |
| d: VDDA current from 2 us after VDDD falls (uA) | 11.3 | 10.5 | 6.8 | 14.2 |
| d: time to 50 uA after VDDD at 90% (us) | 0.439 | 0.453 | 0.280 | 0.479 |
| d: largest output (V) | 0.402 | 0.402 | 0.401 | 0.406 |
| d: lowest output (mV) | -11.52 | -8.87 | -11.10 | -15.20 |
| reset: release level, VDDA rising (V) | 2.795 | 2.764 | 2.796 | 2.812 |
| reset: re-assert level, VDDA falling (V) | 2.645 | 2.632 | 2.631 | 2.659 |
| reset: hysteresis (mV) | 150 | 132 | 165 | 154 |
| reset: VDDD-good level (V) | 0.853 | 0.831 | 0.920 | 0.842 |
| reset: real shifter's flip (V) | 0.682 | 0.643 | 0.802 | 0.667 |
| reset: delay from both good (us) | 0.434 | 0.493 | 0.697 | 0.316 |
| reset: standing current (uA) | 13.6 | 11.8 | 8.9 | 17.8 |

The supply-ramp case peaks above the plan's 0.44 V because VBC rides up to VDDA with VBP during the ramp and has about 0.65 V to come down at release (note on the start-up excursion).

Every full-scale write pulls the rising output briefly below VSSA, because the on gates fall
through the off part of their swing, about 1.0 V from VOFF to VSSA, before their switches conduct,
and draw charge from the output through the gate-drain overlap: -14.1 mV in the step bench at
ss_hot. The same glitch, smaller because IB is still coming up, is the start-up floor below, and
at VDDD loss the reset's write of code 0 dips the outputs likewise.

## Specifications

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

The start-up cases are in the Power-up section above. The trim code picked at tt is 16 at every point. In 40 fixed-seed mismatch samples, each trimmed at tt, full scale stays within 2% at every corner and supply pair (`make trim-yield` on commit 393b762, before the power-on reset, the driver reset and the VOFF buffer's power-down came in, and not run since; doc/trim_yield.md). The reset rows and the last six are budgets of the design plan held as rows of the project's own configuration.

## Curves

The curves are drawn by `python3 doc/plots.py` from the spec folder of the CI run of commit bccac9f; the INL, DNL and spectrum plots are the model's, the others the transistors' with the bias core extracted.

![Full scale at every corner and supply pair, trimmed and at the default code](img/full_scale.png)

![INL and DNL of the model's dies at tt](img/inl_dnl_tt.png)

![Spectrum of the model's 0 dBFS tone at tt](img/spectrum_tt.png)

![Full-scale steps at ss_hot](img/step_ss_hot.png)

![Full-scale sine code at tt](img/sine_tt.png)

![Return ratio of the bias loop](img/loop_return.png)

![Start-up cases a and b at four corners, each from its own event](img/startup.png)

## Layout

The bias core is drawn (layout/bias_core.py): 51516 um2, 1347 fF of wiring capacitance in its
extraction, DRC clean in the kit's KLayout deck and matched to its schematic by LVS. The other
blocks are simulated as schematics with estimated wire loads.

![The drawn bias core](img/bias_core_layout.png)
