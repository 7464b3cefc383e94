# Linearity bench on the drawn array: one solve a segment

## Failure

The array's units share OUTP and OUTN, so the drawn array's mismatch run steers each of its 30
segments to OUTP alone and reads the current. The first version did it with 30 operating points,
the gate lines switched by `alter` between them. Each operating point started from nothing, hit
a singular matrix in RB's string and went through gmin stepping, and one sample took about 3 CPU
minutes at tt.

## Fix

The gate lines now meet VSSA and the VOFF rail through voltage-controlled switches, and a
`dc` sweep of one control source (0 to 30) steers segment s to OUTP at point s. A sweep starts
each point from the last, so the bias is solved once. One sample takes about 20 CPU seconds on
the schematic array at tt, and the two seeds' unit sigma reads 0.5200% and 0.5216% against
0.5199% and 0.5217% from the 30 operating points.
