# Bias core: trim slice cascode below the minimum width

## Failure

The trim slices were first drawn as scaled copies of the master, with each cascode at half its source width and 0.5 um long, as in the unit cell. Slice 1 has a 0.434 um source, so its cascode came out 0.217 um wide, which is under the 0.30 um minimum width of sg13_hv_pmos in the PDK.

## Fix

Each slice cascode is now as wide as its source and 1 um long. That keeps the cascode W/L at twice the source W/L, which is the ratio of the master and the unit cell, so the slice sources see about the same drain voltage as the master.
