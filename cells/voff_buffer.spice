* daptrim VOFF buffer, off level of the switch drivers
.subckt voff_buffer VDDA VSSA VBP ENA VOFF

* level reference
* Four unit copies of IB into an rppd resistor set the level as VREF times a resistor
* ratio. Four rather than one, so that ref charges within about 70 ns when the bias starts;
* with one copy VOFF fell to 0.07 V for 0.3 us after EN rose.
XMREF ref VBP VDDA VDDA sg13_hv_pmos w=48u l=2u as=16.32p ad=16.32p ps=96.68u pd=96.68u
* replica of the follower at its current density, so the VGS cancel
XMREP ref ref level VSSA sg13_hv_nmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u
* about 15.9 kohm, 63 uA x 15.9 kohm = 1.0 V, so a falling gate swings less before its switch
* conducts; every off switch still stays 0.39 V past its threshold in the driver bench at
* ss_hot, its worst corner, where every driver flips on every edge and the rail sits lowest
XRLEV level VSSA VSSA rppd w=0.5u l=30.3u
* the follower's gate capacitance couples VOFF's sag into ref, so ref is held by 2 pF
XCREF ref VSSA cap_cmim w=36.5u l=36.5u

* follower
* 64u/0.5u at 0.31 mA, about 3 mS at ss_hot. The rail does not settle within a period: a
* full-scale step's 5 to 6 pC sags it by about 0.1 V, and what reaches the output is the
* recovery slope, sag over time constant, which goes as gm over C squared. More gm on this
* capacitor steepens the slope 4 ns after the edge; less lets the rail fall further below
* its level when every driver flips on every edge.
XMF VDDA ref VOFF VSSA sg13_hv_nmos w=64u l=0.5u as=21.76p ad=21.76p ps=128.68u pd=128.68u

* follower bias, two unit copies mirrored 10 times (0.31 mA)
XMSR sink_ref VBP VDDA VDDA sg13_hv_pmos w=24u l=2u as=8.16p ad=8.16p ps=48.68u pd=48.68u
XMSD sink_ref sink_ref VSSA VSSA sg13_hv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMSK VOFF sink_ref VSSA VSSA sg13_hv_nmos w=20u l=1u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* power-down
* With the bias down nothing drives VOFF or ref, so both are pulled to VSSA. The rail then has a
* defined level, and a write while IB comes back up swings the off gates from VSSA instead of
* from wherever VOFF had drifted. Each pull-down adds under 1 fF to its node.
XMPI enable_b ENA VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNI enable_b ENA VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMPR ref enable_b VSSA VSSA sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPV VOFF enable_b VSSA VSSA sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* rail decoupling, 64 pF beside the drivers
* 4 pF of MIM over 60 pF of NMOS gate in inversion (about 3.9 fF/um2 at 1 V at every corner).
* The gate is cut into 77 um fingers because the kit's model puts the resistance of a wide
* gate in series: one 3000 um gate kept a tenth of its capacitance at 10 MHz, and 77 um fingers
* keep 98.6% at 100 MHz (ss, 125 C). In 20 um fingers the 77 devices made the start-up
* cases a fifth slower to simulate.
XCOFF VOFF VSSA cap_cmim w=51.6u l=51.6u
XCD01 VSSA VOFF VSSA VSSA sg13_hv_nmos w=77u l=10u as=26.18p ad=26.18p ps=154.68u pd=154.68u
XCD02 VSSA VOFF VSSA VSSA sg13_hv_nmos w=77u l=10u as=26.18p ad=26.18p ps=154.68u pd=154.68u
XCD03 VSSA VOFF VSSA VSSA sg13_hv_nmos w=77u l=10u as=26.18p ad=26.18p ps=154.68u pd=154.68u
XCD04 VSSA VOFF VSSA VSSA sg13_hv_nmos w=77u l=10u as=26.18p ad=26.18p ps=154.68u pd=154.68u
XCD05 VSSA VOFF VSSA VSSA sg13_hv_nmos w=77u l=10u as=26.18p ad=26.18p ps=154.68u pd=154.68u
XCD06 VSSA VOFF VSSA VSSA sg13_hv_nmos w=77u l=10u as=26.18p ad=26.18p ps=154.68u pd=154.68u
XCD07 VSSA VOFF VSSA VSSA sg13_hv_nmos w=77u l=10u as=26.18p ad=26.18p ps=154.68u pd=154.68u
XCD08 VSSA VOFF VSSA VSSA sg13_hv_nmos w=77u l=10u as=26.18p ad=26.18p ps=154.68u pd=154.68u
XCD09 VSSA VOFF VSSA VSSA sg13_hv_nmos w=77u l=10u as=26.18p ad=26.18p ps=154.68u pd=154.68u
XCD10 VSSA VOFF VSSA VSSA sg13_hv_nmos w=77u l=10u as=26.18p ad=26.18p ps=154.68u pd=154.68u
XCD11 VSSA VOFF VSSA VSSA sg13_hv_nmos w=77u l=10u as=26.18p ad=26.18p ps=154.68u pd=154.68u
XCD12 VSSA VOFF VSSA VSSA sg13_hv_nmos w=77u l=10u as=26.18p ad=26.18p ps=154.68u pd=154.68u
XCD13 VSSA VOFF VSSA VSSA sg13_hv_nmos w=77u l=10u as=26.18p ad=26.18p ps=154.68u pd=154.68u
XCD14 VSSA VOFF VSSA VSSA sg13_hv_nmos w=77u l=10u as=26.18p ad=26.18p ps=154.68u pd=154.68u
XCD15 VSSA VOFF VSSA VSSA sg13_hv_nmos w=77u l=10u as=26.18p ad=26.18p ps=154.68u pd=154.68u
XCD16 VSSA VOFF VSSA VSSA sg13_hv_nmos w=77u l=10u as=26.18p ad=26.18p ps=154.68u pd=154.68u
XCD17 VSSA VOFF VSSA VSSA sg13_hv_nmos w=77u l=10u as=26.18p ad=26.18p ps=154.68u pd=154.68u
XCD18 VSSA VOFF VSSA VSSA sg13_hv_nmos w=77u l=10u as=26.18p ad=26.18p ps=154.68u pd=154.68u
XCD19 VSSA VOFF VSSA VSSA sg13_hv_nmos w=77u l=10u as=26.18p ad=26.18p ps=154.68u pd=154.68u
XCD20 VSSA VOFF VSSA VSSA sg13_hv_nmos w=77u l=10u as=26.18p ad=26.18p ps=154.68u pd=154.68u

* estimated wire load
CWOFF VOFF VSSA 200f

.ends voff_buffer
