# daptrim datasheet

daptrim is an 8-bit, 100 MS/s current-steering DAC on IHP SG13G2. It turns an offset binary code
into a differential current of 0 to 4.0 mA a side, which flows into the macro's own 100 ohm
terminations and 2 pF, for 0.80 V differential full scale. A self-calibrating bias holds the full
scale over process and temperature, and a 5-bit trim picked once at typical takes out what is left.

## Operation

The code is taken by the input register on the rising CLK edge. Two 4-to-15 thermometer decoders
turn it into 15 MSB lines, each steering a cell of 16 unit sources, and 15 LSB lines, each steering
one unit. The lines are level-shifted to VDDA and taken by latched switch drivers on the following
falling CLK edge, so the output moves half a period plus the clock path and driver delay after the
edge that took the code. Taking the data on the falling edge leaves about 4 ns of setup and hold on
every path, whatever the clock path delay.

Each unit is a cascoded PMOS source of 15.69 uA with a differential PMOS switch pair. Its driver
pulls the on gate to VSSA through an NMOS and passes the off level, VOFF, through an NMOS whose gate
is at VDDA. The on switch therefore settles with an on-resistance, and its common node sits one
switch VSG above VSSA (about 1.07 V). VOFF, about 1.25 V from a follower beside the drivers, only
has to hold the off switch below its threshold. The falling gate leads, so the gates cross low and
the switches never turn off together.

The bias core is the heart of the macro. An op-amp forces VREF onto RB, seventeen 500 ohm rppd
units in series, through an NMOS follower. The follower current, IB = VREF/RB, feeds the
low-voltage-cascode mirror master, and every unit copies it in the ratio of widths. Each
termination is five of the same units in parallel, laid out with RB in one array, so

    VFS = 2 * 255 * VREF * (W_U / W_M) * (RT / RB) = 0.80 V

and the sheet resistance of rppd, which moves by about 10% over corners, drops out.

## Trim

The master width is W_M (1.0661 - 0.004016 k) for trim code k, with slices of 0.4016% of W_M switched
in when their bit is 0. The gain runs from -6.2% at code 0 to +6.2% at code 31, in steps of 0.38% to
0.43%. Code 16 (10000) is the default. Production picks the code at typical and 27 C by measuring
codes 0 and 255 at the default, predicting the code from the slice ratios, measuring again and
moving one step if that comes closer (`model/trim.py`).

## Power-up and enable

EN low powers the bias down, parks the array current at zero (VBP goes to VDDA) and resets the
logic. The drivers keep the code they hold, so a code clocked in before EN falls comes back with
the bias. After EN rises the bias restarts by itself, because the op-amp's tail is set by its own
resistor and has no zero-current state.

The driver latches wake near code 0 as VDDA comes up, but the output is defined only from the first
falling CLK edge after VDDA is up, and a code must be clocked in after power-up. Five clock cycles
cover the worst wake-up of the logic: two edges release the EN synchroniser, one loads the code and
the last falling edge writes the drivers.

## Specifications

Every figure in this table is on the schematic, from `.ci/run` on a clean clone of commit 93ee253 with an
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

## Curves

![Full-scale sine code at tt](img/sine_tt.png)

![Full-scale steps at ss_hot](img/step_ss_hot.png)
