* bias loop with the op-amp inputs swapped, must fail the loop bench
* The op-amp is wrapped under its own name with INP and INN exchanged. The real one is
* included inside the wrapper, where it is local, so the core's instance picks up the wrapper.
.subckt bias_opamp VDDA VSSA INP INN OUT ENA
.include $ROOT/cells/bias_opamp.spice
XSWAP VDDA VSSA INN INP OUT ENA bias_opamp
.ends bias_opamp

.include $ROOT/benches/loop.sp
