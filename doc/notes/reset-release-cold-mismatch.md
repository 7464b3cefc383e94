# Power-on reset: a release at 1.66 V over mismatch at ss, -40 C

## Failure

The power-on-reset bench at ss_cold with its 30 fixed-seed mismatch samples (`signoff sim
signoff/daptrim.toml power_on_reset --corner ss_cold`) released RSTA at VDDA = 1.659 V in sample
24, against the window of 2.55 to 2.95 V. It asserted RSTA again on the way down at 2.595 V as
it should, so the hysteresis read -935.5 mV. The other 29 samples released at 2.55 to 2.88 V. In
CI the mismatch rows run at tt only, where all 30 samples pass.

The same bench at ff_cold failed the same way, with 14 of the 30 samples releasing at 1.48 to
1.53 V.

## Cause

In sample 24 the comparator read VDDA good as soon as the coarse detector let go. The ramp,
sample 24 at ss_cold:

| VDDA (V) | unit less ratio (mV) | stage_1 (V) | vdda_low (V) | compare (V) |
|---|---|---|---|---|
| 1.50 | 0.2 | 0.11 | 1.49 | 0.00 |
| 1.60 | 1.3 | 0.18 | 1.55 | 0.00 |
| 1.654 | 3.2 | 0.64 | 0.79 | 0.00 |
| 1.657 | 3.3 | 0.69 | 0.65 | 0.80 |
| 1.70 | 6.0 | 1.25 | 0.05 | 0.01 |

Below about 1.6 V the PNPs carry a few nA or less, the branch nodes both sit at the tap, and the
comparator's two inputs are equal. Its output is then set by its own offset. At these currents
every device of the comparator is in weak inversion, where the mirror's gm is about the pair's,
so the mirror's mismatch reaches the input in full rather than at the third it has at the normal
bias. In sample 24 the mirror XM3/XM4 drew a threshold difference of 1.72 mV and the pair
XM1/XM2 one of 0.80 mV, both toward VDDA good, and stage_1 sat at 0.1 V. Over the first 24
samples, stage_1 sat below 0.35 V at VDDA = 1.5 V in every sample whose two differences added up
to more than 1.7 mV toward VDDA good, and above 0.85 V in every one where they pointed the other
way. Sample 24's sum, 2.5 mV, was the largest.

The coarse detector holds the output down only until the tap reaches XMCN's threshold, which is
VDDA = 1.64 to 1.71 V over those samples at ss, -40 C and 1.46 to 1.52 V at ff, -40 C. At -40 C
the PNPs need a higher tap to conduct, and XMCN's threshold does not follow them, so at those
levels the branch nodes were only 2.4 to 4.6 mV apart at ss_cold and less than 0.1 mV apart at
ff_cold, which is about the comparator's offset. At tt the detector lets go at 1.45 to 1.51 V
with the nodes 9 to 13 mV apart.

In sample 24 the output rose, VDDA good opened XMH and raised the tap by 2.5%, which turned XMCN
further on, and stage_1 took 0.9 us to overcome the offset. That outlasted the 0.7 us release
delay, so RSTA fell for about 60 ns and was asserted again at once.

## Fix

The coarse detector now takes its gate from a tap of its own at 0.85 of the comparator's tap,
split from the divider's lower leg (XRB 8.8u into the guard tap, XRG 50u below it, the same
58.8u in all). It lets go at VDDA = 1.76 to 2.23 V over the four corners and their samples,
where the branch nodes are at least 10.1 mV apart (ff_cold) and 17.3 mV at ss_cold. It still
lets go at least 0.46 V below the lowest release at the same corner, so the comparator alone
sets the release level. Between the coarse detector's release and the trip the comparator output
rose no higher than 59 mV in any sample.

Power-on-reset bench, schematic, with the split divider:

| corner | release (V) | hysteresis (mV) | VDDD margin (V) | delay (us) | current (uA) |
|---|---|---|---|---|---|
| tt | 2.795 | 149.8 | 0.171 | 0.433 | 13.6 |
| ss_hot | 2.765 | 131.9 | 0.187 | 0.487 | 11.8 |
| ss_cold | 2.797 | 164.7 | 0.119 | 0.691 | 8.9 |
| ff_cold | 2.812 | 153.6 | 0.175 | 0.316 | 17.8 |

Over 30 fixed-seed samples at each corner:

| corner | release (V) | hysteresis (mV) | VDDD margin (V) | delay (us) | coarse detector off (V) |
|---|---|---|---|---|---|
| tt | 2.669 to 2.898 | 143.1 to 156.5 | 0.157 to 0.188 | 0.421 to 0.442 | 1.87 to 2.03 |
| ss_hot | 2.618 to 2.874 | 126.0 to 138.2 | 0.173 to 0.206 | 0.480 to 0.508 | 1.96 to 2.13 |
| ss_cold | 2.685 to 2.894 | 157.4 to 171.5 | 0.104 to 0.137 | 0.681 to 0.716 | 2.08 to 2.23 |
| ff_cold | 2.701 to 2.909 | 146.6 to 160.7 | 0.000013 to 0.195 | 0.312 to 0.331 | 1.76 to 1.88 |

The new resistor moves every later mismatch draw, so these samples are other dies than before.
With XRG placed last in the netlist, which leaves every other device's draw as it was, sample 24
released at 2.787 V at ss_cold and 2.802 V at ff_cold, and the 14 failing samples at ff_cold at
2.74 to 2.81 V.

The coarse detector now lets go later on a fast ramp too. Start-up case b (VDDA ramping in 1 us,
on the analog part below the logic) ran through at ss_cold and ff_cold with the split divider,
with outputs peaking at 0.552 and 0.504 V, against 0.554 and 0.505 V in CI's run of bccac9f, and
settling times of 1.22 and 0.55 us.

## State

Over the new draws at ff_cold one sample (26) read a VDDD-good margin of only 13 uV. Its replica
flipped at VDDD = 0.672 V, at the same instant as the real shifter, while in the other 29
samples it flipped at a VDDD 0.16 to 0.20 V higher, and before the change, over the old draws,
the margin at ff_cold was 0.164 to 0.196 V. The replica's nodes do not touch the divider, so the
new draws rather than the divider are the likely reason, but what makes the replica flip with
the real shifter was not found. The mismatch rows run at tt only in CI, where the margin is
0.157 V or more.
