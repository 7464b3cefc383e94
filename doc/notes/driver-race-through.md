# Switch driver: race-through on a slow clock edge

## Failure

In the first driver the master write tail was gated by CKA itself and the slave by CKA and its local inverse. At ss, 125 C and 3.0 V the clock level shifter and a strongly skewed clock buffer gave CKA a rising edge of about 2 ns. While CKA sat between about 0.6 V and 2.3 V the master tail and the slave head were both on, so new data ran through both latches and the slave came to rest near 1.5 V on both sides. The next capture then started from a broken state.

## Fix

The master tail now runs from `clock_late`, two gates after CKA, so the slave head and tail are already shut when the master opens. On the falling (capture) edge the master closes a little after the slave opens, which is harmless because D has been stable for about 4 ns by then. The clock buffer was resized so that its spine driver also has a strong PMOS (24u), which keeps the rising CKA edge short.

The driver bench at ss_hot shows the latch taking the alternating code cleanly on every falling edge.
