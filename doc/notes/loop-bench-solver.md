# Loop bench: the swapped op-amp's solve ran out of time

## Failure

In the clean-clone CI run of 425b85f, the planted op-amp swap's loop run at ss_cold, with the
drawn core and positive feedback, went through dynamic gmin stepping (singular matrix near the RB
joints xcore.rb03 and xcore.rb12), true gmin stepping, source stepping and a transient operating
point, three times over (the operating point and the two AC runs of the Tian probe each solve it
again), and ran into signoff's 30-minute limit. The fault was still caught at the other three
corners, but CI took 47 minutes. The unfaulted loop run took about 100 s a corner, nearly all of
it in the three operating points. The deck was the only whole-array deck still on ngspice's
default Sparse solver.

## Tried

1. The whole-macro decks' starting guesses for the resistor joints and the op-amp's inner nodes
   in the loop deck: the faulted run at ss_cold still ran past 2 minutes and was stopped.
2. The transient operating point turned off (`.option optran 0 0 0 100n 10u 0`), Sparse solver:
   still in true gmin stepping after 14 minutes, stopped.

## Fix

`.option klu` in the loop deck. With signoff sim, loop (bias core extracted from its drawing, the array from its schematic):
the unfaulted run at ss_cold takes 10.7 s instead of about 100 s, with the same figures
(pm 83.64 deg; tt 82.62, ss_hot 81.27, ff_cold 83.52, as in CI). The faulted run at ss_cold
finds the latched state (op-amp output 0.02 V, IB zero) in 45 s and prints loop_sign_ok = 0, so
it is caught there too instead of timing out.
