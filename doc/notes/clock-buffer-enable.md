# Clock buffer: the enable gate and the clock path

## Failure

The clock buffer's first stage became a NAND with ENA, so that the driver clocks are parked while the bias is off. In the first version the two series NMOS were each 1u (twice the old 0.5u, to keep the pull-down strength) and the ENA pull-up was 1u. The driver bench's clock path went from 0.830 to 0.881 ns at ss_cold.

## Cause

The capturing edge is the rising edge of the first stage. The wider NMOS and the ENA PMOS put about 1.5 fF more drain on that node, and the wider input NMOS added gate load on the level shifter's slow falling edge.

## Fix

The input NMOS is back at 0.5u with the ENA NMOS (1u) below it, and the ENA PMOS is 0.5u. The load on the level shifter is as before and the first stage's output carries almost no more drain. The clock path reads 0.829 ns at ss_cold again. The falling output of the first stage is a little slower, which only delays the rising CKA edge.
