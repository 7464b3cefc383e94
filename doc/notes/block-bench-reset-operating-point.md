# Block benches: the power-on reset in a static operating point

## Failure

The linearity and model_fs benches were changed to take EN and the trim word through their pins'
kit buffers, input buffers and level shifters, and ENA from the power-on reset, as the analog part
does. With the reset in, the linearity bench's operating point (255 units on the bias core, tt)
failed in dynamic gmin stepping, true gmin stepping, source stepping and the transient operating
point, with and without guesses on the bias nodes and the reset's delay capacitor. Without the
units the same deck solved only through the transient operating point. The spectrum's switching
run failed the same way with the reset in.

## Cause

The reset's comparator has hysteresis and its output stage and VDDD-good logic are latches, so
Newton has three solutions to choose from at the reset's nodes while the core and the array are
still far from theirs.

## Fix

In these static benches the EN shifter's output drives ENA directly, which is what a released reset
passes on, and each bench checks that ENA sits at VDDA in its operating point. The linearity run
then solves in 8 s at tt. The reset itself is held to its rows by its own bench, and the driver
bench and the whole-macro decks keep it. The pending list names the three benches (block_benches).
