# Power-on reset: release level over mismatch

## Failure

The release level met 2.55 to 2.95 V at the four corners (2.742 to 2.777 V), but over 30
fixed-seed mismatch samples at tt (`signoff sim signoff/daptrim.toml power_on_reset --samples 30`)
it spread from 2.531 to 2.924 V, with a sigma of 91 mV, and one sample released below 2.55 V.

## Cause

The comparator's inputs, the two branch nodes, move apart by only about 0.15 V per volt of tap,
and the tap is 0.43 of VDDA, so each millivolt of input offset moves the release by roughly
15 mV. With an 8u/2u PMOS pair and a 2u/4u NMOS mirror in moderate inversion, the mirror's
mismatch reached the input almost in full, and the offset was a few millivolts.

## Fix

A 16u/4u pair and a 2u/12u mirror, with the output device at 4u/12u so that it stays twice the
mirror load. The long, narrow mirror has a low gm, which refers its mismatch to the input at
about a third. Over the same 30 samples the release spans 2.699 to 2.880 V (sigma 47 mV), and the
rows reset_release_mismatch, reset_hysteresis_mismatch, reset_vddd_margin_mismatch and
reset_delay_mismatch hold all four levels over those samples in CI. At the corners the release
rose by about 30 mV (2.764 to 2.812 V) and the hysteresis grew from 88 to 104 mV to 132 to
165 mV; the likely reason, not simulated apart, is that the weaker output stage needs more
overdrive on both edges. Which devices set the remaining 47 mV was not run either; by estimate
the PNPs' area and the rhigh divider are the larger part.
