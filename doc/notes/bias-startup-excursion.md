# Bias core: array current overshoot at start-up

## Failure

At each start the array current overshot to two or three times full scale for 0.3 to 0.4 us, and
the largest single-ended output reached 0.88 to 1.22 V against its 0.40 V range. Probing VBP and
VBC in the enable case at tt showed the cause. VBC sat on 10 pF to VDDA and was pulled down by one
unit copy of IB, so it came down over about 1 us. Meanwhile the follower pulled VBP down with the
master's cascode off, and when VBC arrived every unit conducted far more than its share.

## Fixes tried

1. The 10 pF moved from VBC-to-VDDA to VBC-to-VBP, the VBC generator runs on four unit copies
   instead of one, and in power-down only VBP is pulled to VDDA while VBC rests a threshold below
   it on its diode. VBC then has only about 0.15 V to move against VBP at start-up. The moved
   capacitor alone brought the enable case from 1.11 V to 0.53 V at tt. Adding the faster
   generator with VBC still pulled to VDDA raised it to 0.61 V, because VBC then had 0.65 V to move
   through the 10 pF and dragged VBP 0.1 V below its final level. With all three parts the enable
   case peaks at 0.434 V at tt and settles in 0.56 us.
2. The supply-ramp case still peaked at 0.52 V at tt. There the op-amp's output sits at VDDA while
   VDDA is too low for the loop to close, and when it closes near 2.5 V the output needs about
   80 ns to come off the rail, so IB overshoots by 14%. Doubling the op-amp's tail and output stage
   currents (40 uA and 80 uA) for twice the slew rate brought the peak to 0.497 V at tt and
   0.515 V at ss_hot. Loop phase margin rose from 81 to 83 to 86 degrees.
3. A 10 kohm filter between the master and the array's VBP line, meant to smooth IB's overshoot
   with the 30 pF of unit gates, made the ramp case much worse (0.88 V at tt), because the array's
   VBP then lagged the ramping VDDA by about 1 V. It was taken out again.

The ramp-case excursion is therefore still open and stands in signoff/pending with its figure.
It happens with VDDA near 2.6 to 2.8 V, below the 3.0 V at which the macro is specified. The
outputs also dip 19 to 30 mV below VSSA during the ramp.

## The floor

The dip below VSSA is not part of the bias start. It is the gate feedthrough of the full-scale
write at the last clock edge of the ramp, and the note on the output floor gives its cause, the
attempts and the change that took about a third off it.

## With the power-on reset

The reset keeps the bias powered down until VDDA is above its release level, so the op-amp no
longer comes off its upper rail as the loop closes. But the supply-ramp case (startup case b,
the clock running from the start) then peaked at 0.540 V at ss_hot, worse than before. VBC rests
on XMBC, which can only pull it up, and the 10 pF to VBP carries it up with VBP and VDDA through
the whole ramp, so at release it sat near VDDA and had 0.65 V to come down: the state that fix 1
above had taken out of the enable case. In case a's 150 ns of EN low VBC starts from its operating
level and only rises to a threshold below VDDA, which is why case a peaks lower (0.43 V at every
corner); EN's return after a longer power-down peaks above 0.44 V too.

4. A pull-down on VBC while ENA is low (XMRC in the bias core, a PMOS with ENA on its gate, off
   when ENA is high), so that VBC rests where XMBC holds it at that current. At 0.5u/10u case b
   peaked at 0.468 V (tt), 0.485 V (ss_hot), 0.463 V (ss_cold) and 0.452 V (ff_cold). At 0.5u/3u
   the ss_hot peak fell to 0.448 V and VDDA's current with EN low rose by about 1 uA (34.5 uA).
5. The pull-down gated by RSTA instead of ENA, and stronger (an NMOS, 0.5u/12u). It draws 7 to
   24 uA through XMBC while the reset holds, which puts VBC 0.99 to 1.23 V below VDDA, near its
   operating level, and it is off whenever the reset is released, so EN low with the supplies up
   draws nothing through it. (A PMOS of 0.5u/1u on ENA did as well for the peak, 0.415 to 0.428 V,
   but added 25 uA to the EN-low current at ff_cold, 62.9 uA against 50.) With it, case b peaks at
   0.422 V (tt), 0.437 V (ss_hot), 0.413 V (ss_cold) and 0.419 V (ff_cold), and case a at 0.430 to
   0.433 V, so startup_peak is met at every corner (signoff sim startup at each corner). When
   VDDD goes the reset is asserted, so case d's VDDA current carries the pull-down's current:
   17.4 to 38.0 uA against 50.

The pull-down on RSTA was then taken out again, with the bias core's drawing, because with it in
the core (drawn, extracted) the codes walk at ss_hot stopped at 346 ns, and the supply-ramp case
at tt, ss_cold and ff_cold at the release, each with "timestep too small" in the reset's unit
PNP (the CI run of its commit, on a clean clone). The same PNP had stopped decks before (note on
the reset's operating points), so the PNP's numerical margin, not the pull-down, is what has to
change before the pull-down can come back. startup_peak stands open at 0.540 V (ss_hot).
A solve of case c at ff_cold that failed the same way passed with either of the benches' 0.2 ohm
supply resistors removed, but a transient stop of case b did not (note on the reset's operating
points), so the cause is still open.
