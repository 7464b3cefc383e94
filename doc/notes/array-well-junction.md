# Current array: the switch well's junction and the drawn array's node names

## Failure

The unit cell carried its switch well's junction to the substrate as an ideal capacitor (CWELL,
12.7 fF on the common node). Once the array was drawn, signoff's LVS refused any schematic with
an ideal element: a test copy of the bias core with one 12.7 fF capacitor failed with "the
schematic holds ideal elements, which can't be drawn". Magic's extraction rules for the kit leave
the n-well's capacitance out (their comments mark it as to be done), so the drawn array's
extraction alone would have lost the common node's largest capacitance.

The extraction also named 309 of the 324 common nodes after their well's corner
(well_20_85_n0_42), because the sixteen units of an MSB cell have the same wiring and the match
can't tell them apart. Labels drawn on those nets did not survive for the MSB units, so the
whole-macro decks could neither probe an MSB unit's common node nor set it.

## Fix

CWELL left the unit cell. `make pex` takes Magic's extraction through `signoff extract` and
layout/pex.py adds one junction to each switch well, 0.70 fF/um2 at 1.1 V over the drawn
3.71 by 4.04 um well, 10.57 fF, and names each common node by its site (xur02c02_com) from its
well's corner. daptrim.toml simulates that netlist (its `extracted` key), so every whole-macro
bench has the junction. Block benches that still use the unit cell's schematic (driver,
spectrum's switching run, model_fs, linearity's 255 units) now run without the junction, which
the pending list records under block_benches.
