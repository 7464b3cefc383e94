# VOFF buffer: recovery slope with the routed gate lines

## Failure

With the routed loads in the analog part, a full-scale step charges fifteen MSB lines of about
0.4 pF and fifteen LSB lines from VOFF, 5 to 6 pC in all. The buffer of the last landing (a
96u follower at 0.47 mA, about 5 mS, on 4 pF) had been sized for 1.5 pC. In the step bench at
ss_hot (bias core drawn and extracted, everything else schematic, with that buffer and driver)
VOFF sagged 276 mV and still fell at 51 mV/ns 4 ns after the edge, which leaves 0.65 LSB in
Vdiff through the off switches' 0.4 pF of gate. The common node of an on MSB unit moved
38.6 mV after the edge and settle read 6.96 ns against 6 ns.

## Why a faster follower does not help

The plan's way out is a rail that has recovered by 4 ns, a time constant of about 0.5 ns or
less. After a sag S the rail recovers as S/tau e^(-t/tau), and with 5 to 6 pC on a few pF, S is
over 1 V unless the follower itself delivers most of the charge during the draw. A source
follower standing 0.6 mA at most has a gm of at most about 10 mS, even in weak inversion, and
cannot deliver that. We ran the buffer alone at ss_hot, its VBP from a bench mirror and the 30
output stages driven by ideal gate steps (an exploration deck kept out of the project), with
the follower widened to 400u and 800u and the capacitors doubled: the slope 2.3 ns after the
lines started to charge stayed between 60 and 88 mV/ns against 7.8 mV/ns.

## Fix

The rail now rides on a large capacitor and recovers slowly. Its sag is Q/C and its slope just
after the edge is Q gm/C^2, so a large C helps twice, and a smaller gm helps too. The
decoupling is 60 pF of NMOS gate in inversion (77 fingers of 20u/10u, about 3.9 fF/um2 at 1 V
at every corner) below the 4 pF MIM, and the follower went to 64u at 0.31 mA, about 3 mS. The
gate is in 20 um fingers because the kit's model puts the resistance of a wide gate in series
(a single 3000 um gate kept a tenth of its capacitance at 10 MHz).

A smaller gm makes the rail sit lower when every driver flips on every edge, because the
follower must carry the lines' average current as well. In the driver bench at ss_hot VOFF sat
at 0.88 V before the edge against 0.98 V at rest, and the off margin fell from 0.48 to 0.39 V.

| bench at ss_hot | VOFF sag (mV) | slope 4 ns after the edge (mV/ns) | recovery (LSB) | common node move (mV) | settle (ns) |
|---|---|---|---|---|---|
| step, before | 276 | 51.1 | 0.65 | 38.6 | 6.96 |
| step, after | 114 | 5.1 | 0.065 | 4.5 | 3.62 |

The buffer's standing current went from 0.56 mA to about 0.41 mA.

In the driver bench, where all 30 drivers flip on every capture, the rail reads as follows
(signoff sim at each corner, bias core drawn and extracted, everything else schematic):

| corner | VOFF before the edge (V) | sag (mV) | off margin (V) | off margin at the sag (V) |
|---|---|---|---|---|
| tt | 0.904 | 63.4 | 0.476 | 0.413 |
| ss_hot | 0.879 | 59.9 | 0.392 | 0.333 |
| ss_cold | 0.898 | 63.3 | 0.525 | 0.462 |
| ff_cold | 0.921 | 63.9 | 0.525 | 0.462 |
