# Power-on reset: a release at 0.54 V of VDDA

## Failure

In the first power-on reset the coarse VDDA detector took its pull-up from a PMOS with its gate at VSSA (0.5u/20u). On the reset's own bench, with VDDA ramped up over 1 ms at tt, the comparator output rose with VDDA near 0.45 V while `vdda_low` still sat at 0.17 V, so VDDA good and VDDD good were both read, the delay capacitor charged, and RSTA fell to 0.02 V and ENA rose to 0.54 V at VDDA = 0.54 V before the reset took hold again at 0.58 V. At ss_hot and ff_cold the same happened (ENA up to 0.51 and 0.60 V). ss_cold, with the highest thresholds, showed nothing.

## Cause

Below the thresholds every device is in weak inversion, and the node that wins is the one with the stronger pull. The comparator output is pulled up by XM6, a copy of the bias reference, and with pbias near VSSA at low VDDA that copy conducts like a PMOS with its gate grounded. At 2u/4u it was twenty times stronger than the 0.5u/20u pull-up of `vdda_low`, so the output beat the detector that was meant to hold it down.

## Fix

The detector's pull-up is now a copy of XM6 (2u/4u on pbias), so `vdda_low` rises with VDDA as fast as the comparator output does, and the NMOS that holds VDDA good down is 2u/0.45u. The held-down node (now VDDA good itself) is driven by a 1u/0.4u PMOS, which that NMOS beats at any VDDA. On the 1 ms ramp RSTA now stays within 10% of VDDA from 0.43 V (tt), 0.28 V (ss_hot), 0.62 V (ss_cold) and 0.48 V (ff_cold) until the release, below the switch threshold at each corner (0.63, 0.58, 0.76 and 0.63 V in the driver bench), and ENA stays under 8 mV. The standing current fell by 1.5 to 2.5 uA, because the grounded-gate PMOS had been drawing more than the copy does.

## State

In the 1 us supply ramp of the startup bench the comparator still reads VDDA good for about 0.1 us just after the coarse detector lets go (VDDA 1.86 to 2.16 V at ss_cold, 1.64 to 1.91 V at ff_cold), because its first stage (0.5 uA) lags the ramp. The release delay (0.3 to 0.7 us) filters it, and the delay capacitor is emptied at once when the reading goes away, so RSTA and ENA do not move. The same lag puts the real reading late in a fast ramp: at 1.30 us at ss_cold, 0.3 us after VDDA reached 3.0 V, and at VDDA = 3.56 V at ff_cold. In that ramp RSTA stays within 10% of VDDA from 0.89 V (ss_cold) and 0.76 V (ff_cold), and below that every node of the reset and the drivers only follows VDDA through its capacitances.
