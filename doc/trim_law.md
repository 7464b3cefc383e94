# Trim law

Written by benches/trim_law.py from the logs of `make trim-law`; run that again rather than edit this page.

Full scale of the analog part, bias core extracted, at tt, 27 C, VDDA 3.3 V and VDDD 1.2 V, for every trim code (`make trim-law` run on the cells of commit 75c687f). A step is the change from one code to the next, in percent of 0.80 V, and must lie within 0.3 to 0.5%.

The smallest step is 0.353% (code 1 to 2) and the largest 0.454% (code 30 to 31).

Every step lies within the limits.

| code | full scale (V) | step to the next (%) |
|---|---|---|
| 0 | 0.75020 | 0.359 |
| 1 | 0.75307 | 0.353 |
| 2 | 0.75590 | 0.364 |
| 3 | 0.75881 | 0.365 |
| 4 | 0.76173 | 0.370 |
| 5 | 0.76469 | 0.365 |
| 6 | 0.76760 | 0.375 |
| 7 | 0.77060 | 0.379 |
| 8 | 0.77363 | 0.381 |
| 9 | 0.77668 | 0.376 |
| 10 | 0.77969 | 0.387 |
| 11 | 0.78279 | 0.389 |
| 12 | 0.78590 | 0.393 |
| 13 | 0.78904 | 0.389 |
| 14 | 0.79215 | 0.399 |
| 15 | 0.79534 | 0.404 |
| 16 | 0.79858 | 0.405 |
| 17 | 0.80182 | 0.401 |
| 18 | 0.80503 | 0.412 |
| 19 | 0.80833 | 0.416 |
| 20 | 0.81165 | 0.419 |
| 21 | 0.81500 | 0.415 |
| 22 | 0.81832 | 0.425 |
| 23 | 0.82172 | 0.433 |
| 24 | 0.82519 | 0.432 |
| 25 | 0.82865 | 0.429 |
| 26 | 0.83208 | 0.440 |
| 27 | 0.83560 | 0.445 |
| 28 | 0.83916 | 0.447 |
| 29 | 0.84273 | 0.444 |
| 30 | 0.84629 | 0.454 |
| 31 | 0.84992 |  |
