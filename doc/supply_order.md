# Supply order: VDDD ramping with VDDA up

Start-up case c ramps VDDD from 0 in 1 us with VDDA up, EN and every pin following VDDD, and
the 100 MHz clock running from the start, on the whole macro with its logic. It is timed from
VDDD passing 90%, to code 255 within 0.5 LSB. It is too long for CI, so `make supply-order`
runs it at each corner and writes this page; the power-on-reset bench covers the release
levels in CI. The bias core is simulated as extracted from its drawing (capacitance only) and
every other block as its schematic.

| corner | settling from VDDD passing 90% (us) | final Vdiff (V) | largest output (V) | lowest output (mV) | CPU (min) |
|---|---|---|---|---|---|
| tt | 0.827 | 0.3997 | 0.503 | -0.04 | 13.8 |
| ss_hot | 1.127 | 0.4004 | 0.512 | -0.02 | 15.8 |
| ss_cold | no value: the transient stopped with timestep too small at 0.609 us | | | | |
| ff_cold | no value: no operating point (gmin stepping, source stepping and the transient operating point failed) | | | | |

A corner without figures stopped in the simulator, not on a limit (note on the reset's operating points).

Written by benches/supply_order.py from signoff sim supply_order at commit bcbd5fc on 2026-12-24, corners tt, ss_hot, ss_cold, ff_cold.
