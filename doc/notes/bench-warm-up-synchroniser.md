# Whole-macro decks: one warm-up period is not enough

## Failure

To cut the CPU of the clocked decks, the warm-up before the record was cut from three periods of the first code to one. The codes and step benches still passed, because their first code is 0, the level that the logic holds in reset. The sine bench at tt (signoff sim, sine, tt) then read a function error of 124 LSB: the first two samples of the sine, code 128, came out as code 0. The whole-macro decks start with both synchroniser flops held low by initial conditions, which is the worst wake-up of the logic, so the register loads its first code only on the third rising edge.

## Fix

The warm-up is two periods, so the first code of the record is loaded on the third rising edge and written on the falling edge after it. The CPU saving kept is the tolerance: the clocked decks run at reltol 2e-3, which moved the codes figures by under 0.001 LSB and cut the run by a sixth against 1e-3 (codes with one warm-up period: 309 s against 369 s at tt and 322 s against 387 s at ff_cold, six runs in parallel on this machine).
