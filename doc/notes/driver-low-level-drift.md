# Switch driver: low level without a DC point

## Failure

In the first driver the clamp PMOS (gate on VLOW) finished the swing after the fast pull-down had switched itself off, and nothing else pulled on the output. The clamp current fell to zero as the output approached VLOW plus a threshold, so the low level kept creeping down for tens of nanoseconds and only leakage set it at DC (about 0.35 V at tt). Two things went wrong because of it. The common node of every on unit followed the gate, so the output depended on the history of codes (in the whole-macro sine at tt, the same code read up to 0.5 LSB apart on the rising and falling halves). The static full-scale bench could not converge either, because a node set only by leakage sends Newton into gmin stepping.

## Fix

Each output now has a weak always-on PMOS bleed from VDDA (1u/5u, gate on VSSA), which keeps about 10 uA flowing through the on side's clamp at tt. The high output has no drop across its bleed and draws nothing. The low level therefore sits at VLOW plus the clamp's VSG at that current, and it settles with the clamp's gm.

A 4u clamp alone was far too slow to finish the last 0.3 V (the low level still moved by 170 mV between 2 ns and 9 ns after the edge at tt), and wider clamps put more gate charge onto VLOW. The clamp PMOS now drains into a 1u NMOS diode that is mirrored by a 4u NMOS back onto the clamp node. The pair pulls down about like a 20u clamp, while VLOW sees the gate of the 4u one and the charge still goes to VSSA. Because the clamp PMOS carries only a fifth of the bleed, its VSG is small and the low level comes out lower than with the bleed alone. The enable NMOS in series went from 2u to 4u to pass the mirror current.

The driver testbench (schematic, 30 drivers, VLOW from 10 kohm and 2 pF) gives these figures for the MSB output, with the low level taken 2 ns and 9 ns after the capturing CKA edge:

| corner | low at 2 ns | low at 9 ns | drift | common node at 9 ns | latch and driver | VLOW excursion |
|---|---|---|---|---|---|---|
| tt | 1.060 V | 1.055 V | 5 mV | 2.10 V | 0.49 ns | 43 mV |
| ss_hot | 1.105 V | 1.020 V | 85 mV | 2.12 V | 0.64 ns | 11 mV |
| ss_cold | 1.238 V | 1.170 V | 68 mV | 2.31 V | 0.55 ns | 22 mV |
| ff_cold | 1.058 V | 1.068 V | 10 mV | 2.06 V | 0.36 ns | 55 mV |

## Limits

The fix is not complete. At ss_hot and ss_cold the bleed is weaker, the clamp pair settles too slowly, and the low level still moves by 70 mV to 85 mV between 2 ns and 9 ns. Part of that movement follows the data change in mid-cycle, which couples into both outputs while the slave is closed. At ff_cold, VLOW moves by 55 mV against its 50 mV budget.

The standing current of a driver that holds its state went from 13 uA to about 42 uA at tt (0.137 mW). Only about 10 uA of that is bleed. The rest flows in the level detector of the low output, whose stacked NMOS now see about 1.06 V on their gates.

The bleed raises the DC low level from leakage's 0.35 V to about 1.06 V at tt, which is where the output used to be half a period after an edge. The common node moves up with it. With VLOW at 0.3 V, a clamp carrying microamps has a VSG near its threshold (about 0.9 V at ss and -40 C), and the switch adds about 1.15 V there. The common node therefore sits near 2.3 V at ss, -40 C and 3.0 V, against a budget of 1.9 V that needs a low level of about 0.75 V. The driver cannot reach it while VLOW stays at 0.3 V. VLOW must come down or the switch VSG must shrink.

The driver has since been rebuilt with its on level at VSSA (see the note on the on level set by a clamp), and this circuit is no longer in it.
