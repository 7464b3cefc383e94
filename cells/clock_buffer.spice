* daptrim clock buffer, level shifter output to the driver clock spine
.subckt clock_buffer VDDA VSSA IN ENA CKA

* Every stage is skewed toward the edge that follows a falling IN, because the
* drivers capture on that edge. The rising edge only opens the master latches.

* stage 1, a NAND with ENA that parks CKA low while the bias is off
* 3u over 0.5u puts the trip point high, so the slow falling edge of the level shifter
* is seen early, and keeps the load on the level shifter near 10 fF. The ENA devices are
* kept off clock_1 as far as they can be, so its rising edge carries almost no more load.
XP1 clock_1 IN VDDA VDDA sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XP1E clock_1 ENA VDDA VDDA sg13_hv_pmos w=0.5u l=0.4u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN1 clock_1 IN clock_1_mid VSSA sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XN1E clock_1_mid ENA VSSA VSSA sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* stage 2, sized up about threefold per stage
XP2 clock_2 clock_1 VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XN2 clock_2 clock_1 VSSA VSSA sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* stage 3
XP3 clock_3 clock_2 VDDA VDDA sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XN3 clock_3 clock_2 VSSA VSSA sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* spine driver
* about 0.6 pF of driver clock inputs and 150 fF of spine; the 24u PMOS keeps the
* rising edge sharp too, because a slow rise opens master and slave together
XP4 CKA clock_3 VDDA VDDA sg13_hv_pmos w=24u l=0.4u as=8.16p ad=8.16p ps=48.68u pd=48.68u
XN4 CKA clock_3 VSSA VSSA sg13_hv_nmos w=20u l=0.45u as=6.8p ad=6.8p ps=40.68u pd=40.68u

* spine wire
CSPINE CKA VSSA 150f

.ends clock_buffer
