* daptrim switch driver, falling-edge master-slave latch with reduced-swing outputs
.subckt switch_driver VDDA VSSA VLOW CKA D DB SWP SWN

* local clocks
* The master opens on clock_late, two gates after CKA rises, so the slave is shut
* before new data enters. Small sizes keep the load on the clock spine down.
XCBP clock_b CKA VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XCBN clock_b CKA VSSA VSSA sg13_hv_nmos w=0.75u l=0.45u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XCLTP clock_late clock_b VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XCLTN clock_late clock_b VSSA VSSA sg13_hv_nmos w=0.75u l=0.45u as=0.255p ad=0.255p ps=2.18u pd=2.18u

* master write, open while clock_late is high
* 1u write pair with a 2u tail overrides the keeper with margin at ss and 3.0 V
XMWD master_qb D master_tail VSSA sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMWDB master_q DB master_tail VSSA sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCK master_tail clock_late VSSA VSSA sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* master keeper
* weak PMOS (0.5u/0.8u), so the write stack overrides it at every corner
XMKP1 master_q master_qb VDDA VDDA sg13_hv_pmos w=0.5u l=0.8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKN1 master_q master_qb VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKP2 master_qb master_q VDDA VDDA sg13_hv_pmos w=0.5u l=0.8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKN2 master_qb master_q VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* slave write, open while CKA is low
* The clocked devices sit next to slave_q and slave_qb, with the data devices at the rails.
* With a shared clocked head and tail, the head and tail nodes dumped their charge into the
* held slave when the master took new data on the rising CKA edge, and the switch gates
* glitched by up to 0.8 V half a period before capture.
XSWPD slave_p_mid master_qb VDDA VDDA sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XSCKP slave_q CKA slave_p_mid VDDA sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XSWPDB slave_pb_mid master_q VDDA VDDA sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XSCKPB slave_qb CKA slave_pb_mid VDDA sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XSWNDB slave_n_mid master_qb VSSA VSSA sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSCKN slave_q clock_b slave_n_mid VSSA sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSWND slave_nb_mid master_q VSSA VSSA sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSCKNB slave_qb clock_b slave_nb_mid VSSA sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* slave keeper
* 0.8u long on both sides so the write beats it
XSKP1 slave_q slave_qb VDDA VDDA sg13_hv_pmos w=0.5u l=0.8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSKN1 slave_q slave_qb VSSA VSSA sg13_hv_nmos w=0.5u l=0.8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSKP2 slave_qb slave_q VDDA VDDA sg13_hv_pmos w=0.5u l=0.8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSKN2 slave_qb slave_q VSSA VSSA sg13_hv_nmos w=0.5u l=0.8u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output level detectors
* swp_low rises once SWP is below about 1.5 V and ends the fast pull-down of SWP.
* The NMOS are stacked because the input rests at the reduced low level, where a
* single NMOS would draw a standing current through the inverter.
XDP1P swp_low SWP VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDP1N swp_low SWP swp_stack VSSA sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDP1S swp_stack SWP VSSA VSSA sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDN1P swn_low SWN VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDN1N swn_low SWN swn_stack VSSA sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XDN1S swn_stack SWN VSSA VSSA sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SWP output, low when slave_q is high
* The fast pull-down (8u PMOS, 6u NMOS) takes most of the MSB gate charge straight to
* VSSA. Its PMOS gate is swp_low, so it switches itself off about a threshold above
* swp_low, near 1.3 V. The clamp then finishes the swing and sets the low level at VLOW
* plus its VSG. Only the small clamp PMOS has its gate on VLOW. Its drain current is
* mirrored four times (1u to 4u NMOS) back onto swp_clamp, so the pair pulls down
* about like a 20u clamp while VLOW sees the gate of a 4u one, and the charge goes to
* VSSA.
XFAP SWP swp_low swp_fast SWP sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XFBP swp_fast slave_q VSSA VSSA sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPDP SWP slave_q swp_clamp VSSA sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCLP swp_clamp VLOW swp_mirror swp_clamp sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDP swp_mirror swp_mirror VSSA VSSA sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMOP swp_clamp swp_mirror VSSA VSSA sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* The pull-up waits for SWN to fall, so the gates cross low. The 10u gated device
* still lifts an MSB gate load in about 0.2 ns once SWN is down.
XPUP swp_head slave_q VDDA VDDA sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPUPG SWP SWN swp_head VDDA sg13_hv_pmos w=10u l=0.4u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* SWN output, low when slave_qb is high
XFAN SWN swn_low swn_fast SWN sg13_hv_pmos w=8u l=0.4u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XFBN swn_fast slave_qb VSSA VSSA sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPDN SWN slave_qb swn_clamp VSSA sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XCLN swn_clamp VLOW swn_mirror swn_clamp sg13_hv_pmos w=4u l=0.4u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMDN swn_mirror swn_mirror VSSA VSSA sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMON swn_clamp swn_mirror VSSA VSSA sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XPUN swn_head slave_qb VDDA VDDA sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XPUNG SWN SWP swn_head VDDA sg13_hv_pmos w=10u l=0.4u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* low-level bleed
* A weak always-on pull-up keeps a standing current in the clamp and its mirror while
* an output is low, so the low level has a DC point and settles with the clamp's gm
* instead of creeping down on leakage. The high output has no drop across it and draws
* nothing. 1u/5u gives about 10 uA at tt, so 30 drivers add about 1 mW.
XBLP SWP VSSA VDDA VDDA sg13_hv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBLN SWN VSSA VDDA VDDA sg13_hv_pmos w=1u l=5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* wire loads to the switch gates
CSWP SWP VSSA 10f
CSWN SWN VSSA 10f

.ends switch_driver
