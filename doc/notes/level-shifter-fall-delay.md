# Level shifter: slow falling edge on the clock path

## Failure

The first level shifter drove both input NMOS from gates, with the complement of IN made by an sg13_hv inverter on VDDD. At VDDD 1.08 V that inverter and the ratioed fight of the latch took about 1.0 ns at ss and 125 C for the falling edge, which with the clock buffer left nothing of the 1.2 ns clock path budget.

## Fix

XN2 now has its gate on VDDD and its source on IN, so a falling IN pulls OUT down directly and the inverter is gone. The IN driver sinks the fight current until the latch flips. The loads were made narrow and long (0.5u/0.8u) and the input pair wide (12u), which brought the falling edge to 0.36 ns at ss and 125 C with VDDA at 3.6 V, and it still flips at every corner. The rising edge is slower (0.9 ns there), which data lines and the rising clock edge can take.
