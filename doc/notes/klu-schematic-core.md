# fs_trim with the schematic bias core stops in KLU

## Failure

On commit 393b762, `signoff sim signoff/daptrim.toml fs_trim --corner tt --schematic` gave no
value at any supply pair: each deck ended 4 s after its start with "doAnalyses: out of memory"
and "tran simulation(s) aborted", with 21 GB of memory free. The same bench on the extracted
core, as CI runs it, is unaffected, and so is the loop bench with the schematic core.

## Cause, as far as it was followed

The deck was rerun by hand with one change at a time. Removing the starting guesses on the
sixteen joints of RB (`.nodeset v(xa.xbias.rb01)` to `rb16`) lets it run; removing the `.ic`
lines or the guesses for the op-amp's reference-resistor joints does not; the old VOFF level
and driver widths make no difference; ngspice's Sparse solver runs the unchanged deck. The
joints were given guesses for the drawn core, whose whole-macro solve at ss_cold failed
without them (design review finding 29), and the schematic core has the same node names.

## Status

Not mended. The datasheet's schematic column keeps its full-scale figures from the run on
commit 425b85f and says so. A fix would give the RB guesses only to the extracted core, as the
op-amp's inner nodes already are, and needs a full CI run of its own.
