# Outputs below VSSA at a full-scale write

## Failure

The plan keeps both outputs inside 0 to 0.44 V while IB starts, and the startup bench read
-30 mV at tt and -19 mV at ss_hot. The dip is not part of the bias start. It comes at the last
clock edge of the supply ramp, where code 255 is written, and the step bench shows the same at
every full-scale step (-23.8 mV at ss_hot, signoff sim step, in the CI run of 425b85f). Each on
gate falls from VOFF (1.27 V at ss_hot) to VSSA, but its switch only conducts once the gate is
about a threshold below the common node (near 0.45 V). Over the first 0.8 V of the fall the 255
gates pull charge from the output through their gate-drain overlap, with no current arriving
yet, and the output's 100 ohm and 2.5 pF turn that into a dip of about 0.2 ns.

## Attempts

Each attempt is one signoff sim of the step bench at ss_hot (bias core drawn and extracted,
everything else schematic), in a copy of the project; the figure is the lowest single-ended
output over the record.

| change | lowest output (mV) | settle (ns) | common node move (mV) |
|---|---|---|---|
| none (CI of 425b85f) | -23.8 | 3.21 | 3.70 |
| cross-coupled dummy switches (1 um, drain and source on the other output) in every unit | -18.3 | 5.02 | 4.90 |
| VOFF at 1.0 V (level resistor 30.3 um instead of 39.4 um) | -18.8 | 3.31 | 3.18 |
| both of the above | -16.0 | 4.51 | 3.84 |
| driver output stage at half width (pull-down 2 um, pass 1 um) | -17.7 | 3.14 | 3.83 |
| half-width output stage and VOFF at 1.0 V | -14.1 | 3.29 | 3.24 |

The dummies cancel little, because the other gate rises about 0.15 ns after the on gate falls,
so they add a late bump instead of a simultaneous one, and their junctions load the outputs.
The last row went in. With it the driver bench gives an off margin of 0.53 to 0.68 V (at least
0.3 V), a common node move of 2.7 to 4.0 mV and a VOFF sag of 26 to 214 mV over the four
corners, and the startup bench reads -19.5 mV at tt and -12.6 mV at ss_hot (peak 0.474 and
0.519 V), each from one signoff sim before the change was committed.

## Why the row stays open

The charge that reaches the output before the switch conducts is the overlap capacitance times
the gate swing from VOFF down to the switch threshold. That swing is the off margin, which the
plan holds at 0.3 V or more at every corner, so it can be made smaller but not zero. The other
way to keep the output at or above 0 V is a standing current into both outputs, which moves
the 0 to 0.40 V output swing of the specification. startup_floor stays in signoff/pending with
its figure.

## Block decks that kept the old level

The linearity and model_fs block decks held the off gates on a 1.3 V source of their own,
which no longer matched the cell after VOFF moved. They now take the level from the VOFF buffer
itself, as the spectrum bench's driver runs already did.
