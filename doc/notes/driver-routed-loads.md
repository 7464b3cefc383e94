# Switch driver: output stage too weak for the routed gate lines

## Failure

With the routed loads (0.3 pF of wire on each MSB line, 30 fF on each LSB line) and the bias
core feeding the driver bench, the driver of the last landing failed two budgets at ss_hot. Its
2u pull-down left the MSB on gate at 105 mV 1 ns after it started to fall, against 10 mV, and
the 1u pass device took the rising MSB line to VOFF with a time constant of about 1.5 ns. The
slow rise kept coupling into the on unit's common node through the off switch's gate, so the
common node still moved by 49.6 mV over the window from 2 ns after the capture, against 5 mV.
The driver delay to the gate crossing was 0.86 ns.

## Fix

The output stage grew to an 8u pull-down and a 6u pass device on each line, and the slave now
drives them through two inverters a side, so that its own load and the clock spine's stay as
they were. The first inverter pulls up harder than it pulls down and the second the other way
round, which keeps the slave's lead of the falling side: each pass device still turns off
before the pull-down on its line turns on. The clocked devices are unchanged, so the clock
buffer was left alone.

A 4u pass device met every budget at ss_hot but left the common node move at 4.6 mV, because the
MSB off line was still 5 mV below VOFF when the window opened. At 6u it settles sooner and the
gates cross at 0.37 V, still below the switch threshold.

| corner | on gate 1 ns (mV) | common node move (mV) | driver (ns) | gate crossing (V) | drivers and clock (mW) |
|---|---|---|---|---|---|
| tt | 0.19 | 0.59 | 0.47 | 0.38 | 5.80 |
| ss_hot | 0.67 | 3.99 | 0.72 | 0.37 | 4.57 |
| ss_cold | 0.12 | 0.52 | 0.53 | 0.37 | 4.45 |
| ff_cold | 0.05 | 0.29 | 0.34 | 0.39 | 7.40 |

The figures are from signoff sim of the driver bench at each corner, with the bias core drawn
and extracted and everything else schematic. The power column has every driver flipping on
every capture, which is the most a code sequence can make them do.
