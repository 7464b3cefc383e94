# Supply order: VDDD ramping with VDDA up

Start-up case c ramps VDDD from 0 in 1 us with VDDA up, EN and every pin following VDDD, and
the 100 MHz clock running from the start, on the whole macro with its logic. It is timed from
VDDD passing 90%, to code 255 within 0.5 LSB. It is too long for CI, so `make supply-order`
runs it at each corner and writes this page; the power-on-reset bench covers the release
levels in CI.

| corner | settling from VDDD passing 90% (us) | final Vdiff (V) | largest output (V) | lowest output (mV) | CPU (min) |
|---|---|---|---|---|---|
| tt | 0.287 | 0.3999 | 0.503 | 0.00 | 29.4 |

Written by benches/supply_order.py from signoff sim supply_order at commit 4abc73b on 2026-12-23, corners tt.
