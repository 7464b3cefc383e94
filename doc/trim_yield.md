# Trim yield

Written by benches/trim_yield.py (`python3 benches/trim_yield.py --samples 40 --jobs 8 --resume --out doc/trim_yield.md`) on 2026-12-23 at commit 393b762: 40 fixed-seed mismatch samples (seeds 1 to 40) of the analog part with the drawn bias core extracted, each trimmed at tt, 27 C, 3.3 V and 1.2 V and held at every corner at the four supply pairs. Within 2% means 0.784 to 0.816 V at all four pairs.

6 of the samples (seeds 1 to 6) were read back from the finished logs of an earlier run in the work folder (--resume); the others were run here.

| corner | within 2% | share | lowest (V) | highest (V) |
|---|---|---|---|---|
| tt | 40 of 40 | 100.0% | 0.7986 | 0.8016 |
| ss_hot | 40 of 40 | 100.0% | 0.8001 | 0.8031 |
| ss_cold | 40 of 40 | 100.0% | 0.7979 | 0.8018 |
| ff_cold | 40 of 40 | 100.0% | 0.7973 | 0.8013 |

Trim codes picked: seed 1: 16, seed 2: 16, seed 3: 15, seed 4: 16, seed 5: 15, seed 6: 15, seed 7: 15, seed 8: 13, seed 9: 16, seed 10: 17, seed 11: 17, seed 12: 17, seed 13: 17, seed 14: 15, seed 15: 17, seed 16: 16, seed 17: 16, seed 18: 16, seed 19: 17, seed 20: 17, seed 21: 17, seed 22: 17, seed 23: 16, seed 24: 17, seed 25: 14, seed 26: 16, seed 27: 16, seed 28: 15, seed 29: 16, seed 30: 16, seed 31: 16, seed 32: 14, seed 33: 14, seed 34: 17, seed 35: 15, seed 36: 15, seed 37: 17, seed 38: 16, seed 39: 15, seed 40: 17.

No sample is outside 2% at any corner.
