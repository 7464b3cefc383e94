# Start-up with the clock running: the first write and the peak

## Failure

With the clock running from the start of every case, the EN-rise case of the startup bench
(case a, on the analog part below the logic) misses both excursion rows, in signoff sim
startup before the power-on reset was added:

| figure | tt | ss_hot | row |
|---|---|---|---|
| largest single-ended output | 0.445 V | 0.512 V | at most 0.44 V |
| lowest single-ended output | -8.4 mV | -0.22 mV | at least 0 V |
| settling to 0.5 LSB | 0.570 us | 0.759 us | at most 10 us |

The old case a held code 255 in the drivers before EN rose and peaked at 0.434 V. Now the
drivers hold code 0 while EN is low, as the logic resets them, and code 255 is written on the
first falling clock edge after the logic loads it, 2.5 periods after EN rises.

## The dip is the write itself

The dip comes at that first write, 28 ns after EN rises, while IB is still zero and both
outputs sit at 0 V. The on gates fall from the powered-down VOFF to VSSA and the other gates
rise, and their overlap moves OUTP down and OUTN up, which only the terminations take out again
(about 0.25 ns). Its size follows where VOFF rests with the bias down: 0.45 V at tt gives
-8.4 mV, and 0.04 V at ss_hot gives -0.22 mV. A write in operation dips to -14.1 mV at ss_hot
(step bench), so a write before IB is up moves less charge, but not none.

VOFF's rest level is set by leakage alone, because the VOFF buffer takes its bias from VBP,
which sits at VDDA with the bias down. At ss_hot the operating point converges and puts it at
0.04 V. At tt Newton, gmin stepping and source stepping all fail on the floating nodes of the
powered-down array, and the transient operating point that succeeds leaves VOFF at 0.45 V;
starting guesses at the ss_hot levels did not change that. The tt figure therefore rests on a
state that the macro does not define.

## The peak depends on where the powered-down units rest

The overshoot itself is the bias start that the note on the start-up excursion describes. It
is sensitive to the state of the floating nodes of the powered-down array. With EN low, each
unit's source node sits between two off PMOS devices. The operating point that ngspice reaches
for that state (gmin and source stepping both fail, and its transient operating point
succeeds) puts the source nodes at 3.0 V at tt, near VDDA, as the well leakage would. A run
solved with a 1 Tohm shunt on every node put them at 0.53 V instead, and the same case then peaked at
0.473 V and settled in 0.589 us. The bench therefore uses no shunt.

## State

startup_peak and startup_floor stay unmet in case a, and both rows stand in signoff/pending.
The power-on reset should not change case a, because the supplies are up and the reset is
released when EN rises. Pulling VOFF to VSSA while ENA is low would both define the
powered-down state and take most of the swing out of the first write; it is not tried yet.

## Fix: VOFF pulled down with the bias, and a case a that starts running

The VOFF buffer now pulls VOFF and its reference node to VSSA while ENA is low (an inverter on
ENA and two small NMOS devices, under 1 fF on each node), so the powered-down state is defined
and the first write swings the off gates from VSSA. Case a also starts from the running macro
(bias up, code 255 in every driver), so its operating point is the one every whole-macro deck
solves; EN falls at 27.5 ns, the logic's lines clear 1 ns later as its register resets, and EN
rises again 150 ns later, by when VDDA's current has fallen to within a few uA of its powered-
down level (31 to 33 uA at tt against 30.5 uA after 300 ns). The EN-low current is read over
the whole clock periods of the second half of that window.

With both changes, in signoff sim case a (a configuration that ran startup.py a alone), the
lowest output was -1.36 mV at tt and -0.70 mV at ss_hot, the peak 0.431 V and 0.435 V, and the
settling 0.579 us and 0.750 us, with EN low for 300 ns. The remaining dip is the first write's
gate overlap while IB is still near zero; startup_floor stays open with it.

The power-down inverter added a node that no deck guessed, and in the CI run of 9d182c0 the codes
walk's solve at ss_cold failed in gmin stepping, source stepping and the transient operating
point. Starting guesses on every driver latch did not help; a guess on that node alone (low,
with ENA high) made the solve converge in dynamic gmin stepping (its operating point run alone
from that run's deck). Every deck that guesses the bias now guesses it too; the whole codes walk
at ss_cold has not been run with it yet.
