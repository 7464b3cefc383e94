# Bias core: trim steps off their binary ratio

## Failure

The first `make trim-law` run (signoff sim trim_law at tt, bias core extracted) read steps from 0.126% to 0.556% of 0.80 V between neighbouring trim codes, against 0.3 to 0.5%. The worst steps were where several slices change at once: 0.126% from code 15 to 16, 0.203% from 7 to 8, 0.279% from 3 to 4. Every step that only takes slice 1 out read about 1.23 times its share, and the upper codes' steps went past 0.5%.

A DC run of single sg13_hv_pmos devices at l = 2 um on one gate voltage at tt showed why. Current per drawn width rises as the device gets narrow: 22% above a 12 um finger's at 0.435 um, 10% at 0.87 um, 0.6% at 6.94 um. All five fit one constant, so a narrow device carries the current of one about 0.099 um wider than drawn. Each slice then carried about 0.22 of a slice unit more than its binary share, whatever its size, and a step that swaps slices 1 to 8 for slice 16 lost almost all of its unit.

## Fix

Each slice is drawn 0.099 um narrower than k times the slice unit (0.34, 0.78, 1.66, 3.42 and 6.94 um), so the slices' currents are in the binary ratio, and the master's narrow finger is 5.55 um instead of 5.025 um to keep the default code on 0.80 V. The drawing follows the schematic (layout/bias_core.py), and daptrim_bias passed DRC and LVS with it. The second `make trim-law` run read steps of 0.354% to 0.455% and 0.80037 V at code 16. The run on the cells of 75c687f, with the input buffers, the new drivers and the switch wells, read 0.353% to 0.454% and 0.79858 V at code 16 (doc/trim_law.md).
