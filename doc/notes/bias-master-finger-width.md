# Bias core: master fingers narrower than the unit source

## Failure

The first drawing of the bias core split the master's fixed part (101.69 um, one device in the schematic) into eleven 9.245 um fingers, because the kit's PCell suggests at most 10 um a finger. fs_trim at tt on the extracted core (signoff sim, fs_trim, tt) then read 0.7937 V at the default trim code against 0.8007 V on the schematic, and the trim moved from code 15 to code 18. The loop bench, whose array sits at code 255, read a differential output of 0.39683 V on the extracted core and 0.40028 V on the schematic; the schematic with the master given ng=11 read 0.39683 V too, so the loss came from the finger width and not from the wiring. PMOS current density at a given gate voltage depends on the finger width, so a master in 9.2 um fingers copies into 12 um unit sources with a ratio 0.9% off their widths.

## Fix

The fixed part is now eight fingers of 12 um, the unit source's width, and one narrower finger for the rest, and the schematic carries the same fingers (ng) as the drawing, in the core and the op-amp. The five trim slices are single narrow fingers and still carry a higher current density than the 12 um fingers; the rest finger was made 0.67 um shorter than 0.9416 W_M to put the default code back on 0.80 V. The loop bench at tt then reads 0.39998 V on the extracted core and the same on the schematic.
