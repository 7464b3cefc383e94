* daptrim VOFF buffer, off level of the switch drivers
.subckt voff_buffer VDDA VSSA VBP ENA VOFF

* level reference
* Four unit copies of IB into an rppd resistor set the level as VREF times a resistor
* ratio. Four rather than one, so that ref charges within about 70 ns when the bias starts;
* with one copy VOFF fell to 0.07 V for 0.3 us after EN rose.
XMREF ref VBP VDDA VDDA sg13_hv_pmos w=48u l=2u as=16.32p ad=16.32p ps=96.68u pd=96.68u
* replica of the follower at its current density (1/8 of its width), so the VGS cancel
XMREP ref ref level VSSA sg13_hv_nmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u
* about 15.9 kohm, 63 uA x 15.9 kohm = 1.0 V, so a falling gate swings less before its switch
* conducts and every off switch still stays 0.5 V past its threshold
XRLEV level VSSA VSSA rppd w=0.5u l=30.3u
* the follower's gate capacitance couples VOFF's sag into ref, so ref is held by 2 pF
XCREF ref VSSA cap_cmim w=36.5u l=36.5u

* follower
* 96u/0.5u at 0.47 mA gives about 5 mS at ss_hot, 0.8 ns on the 4 pF rail
XMF VDDA ref VOFF VSSA sg13_hv_nmos w=96u l=0.5u as=32.64p ad=32.64p ps=192.68u pd=192.68u

* follower bias, two unit copies mirrored 15 times (0.47 mA)
XMSR sink_ref VBP VDDA VDDA sg13_hv_pmos w=24u l=2u as=8.16p ad=8.16p ps=48.68u pd=48.68u
XMSD sink_ref sink_ref VSSA VSSA sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSK VOFF sink_ref VSSA VSSA sg13_hv_nmos w=30u l=1u as=10.2p ad=10.2p ps=60.68u pd=60.68u

* power-down
* With the bias down nothing drives VOFF or ref, so both are pulled to VSSA. The rail then has a
* defined level, and a write while IB comes back up swings the off gates from VSSA instead of
* from wherever VOFF had drifted. Each pull-down adds under 1 fF to its node.
XMPI enable_b ENA VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNI enable_b ENA VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPR ref enable_b VSSA VSSA sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPV VOFF enable_b VSSA VSSA sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* rail decoupling, 4 pF beside the drivers
XCOFF VOFF VSSA cap_cmim w=51.6u l=51.6u

* estimated wire load
CWOFF VOFF VSSA 200f

.ends voff_buffer
