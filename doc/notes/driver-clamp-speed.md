# Switch driver: slow clamp pull-down and VLOW coupling

## Failure

With the plan's output stage alone (an NMOS and the VLOW clamp in series to VSSA), the clamp carries the whole switch gate charge. Its overdrive falls to zero as the output nears VLOW plus a threshold, so an MSB load (16 switch gates and 10 fF of wire, about 110 fF) took about 1.7 ns at ss, 125 C to reach the gate crossing, against 0.7 ns. A clamp wide enough to be fast couples its gate charge into VLOW. With 8u clamps VLOW already moved by about 90 mV in the driver bench, and the coupling grows with the square root of the clamp width.

## Fix

Each output got a fast pull-down beside the clamp, an NMOS enabled by the slave in series with a PMOS whose gate is the output's own level detector (`swp_low`, `swn_low`). The PMOS turns itself off about a threshold above the detector output, so the fast path stops near 1.3 V, above the clamp level, and its charge goes to VSSA without touching VLOW. The clamp (2u NMOS, 4u PMOS) only finishes the last few hundred millivolts and still sets the low level. The detector NMOS are stacked, because a plain inverter with its input at the reduced low level drew a standing current of some tens of microamps per driver (stacking took the LSB driver at tt from 0.40 mW to 0.33 mW in the bench).

With the fast path and a wider slave head, the MSB crossing in the driver bench at ss_hot moved from 1.72 ns to 0.65 ns, and VLOW moves by 9 mV peak to peak there (37 mV at tt, 49 mV at ff_cold).

The driver has since been rebuilt with its on level at VSSA (see the note on the on level set by a clamp), and this circuit is no longer in it.
