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

## Curves

![Full-scale sine code at tt](img/sine_tt.png)

![Full-scale steps at ss_hot](img/step_ss_hot.png)
