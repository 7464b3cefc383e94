# Start-up bench on the drawn array: past the run limit

## Failure

With every whole-macro deck on the drawn array's extraction, the startup bench (cases a and b
at once) passed signoff's 30-minute run limit at all four corners in CI, case b having reached
1.56 to 1.81 us of its VDDA ramp, so the start-up rows got no value. Case b at tt alone on an
idle machine afterwards took 1385 s of CPU against 968 s on the schematic array.

## Where the time goes

A 150 ns window of case a at tt, run by hand under load: 334 s of CPU with Magic's extraction,
318 s with the couplings under 0.1 fF moved to the substrate, 315 s with every coupling moved
there, 262 s without the 69 dummies' devices. The dummies are now tied off whole and left out of
the simulated netlist (layout/pex.py); that change was in the CI run above, so the bench still
needs cutting. A 20 ns window of the step deck cost 171 s on the extraction and 182 s on the
array's schematic, so the extraction is not dearer than the schematic it replaces.

## Open

Case b alone needs 23 CPU minutes at tt, so even in a bench of its own it would pass the limit
under CI's load. It needs a cheaper deck before the start-up rows can be measured again; the
pending list holds the rows and the cost.
