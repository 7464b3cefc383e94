* daptrim switch driver, falling-edge master-slave latch with a VSSA on level and a VOFF off level
.subckt switch_driver VDDA VSSA VOFF CKA RSTA D DB SWP SWN

* local clocks
* The master opens on clock_late, two gates after CKA rises, so the slave is shut
* before new data enters. Small sizes keep the load on the clock spine down.
XCBP clock_b CKA VDDA VDDA sg13_hv_pmos w=1.5u l=0.4u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XCBN clock_b CKA VSSA VSSA sg13_hv_nmos w=0.75u l=0.45u as=0.255p ad=0.255p ps=2.18u pd=2.18u
* RSTA holds clock_late low, so the master's write stays shut while CKA is stuck high
* without VDDD. XCLTR is twice as wide as XCLTP, so the master still opens about as fast.
* It sits on the VDDA side, where its drain hardly moves: on the output side the clock_late
* edges of 30 drivers coupled RSTA up by 0.5 V.
XCLTR clock_late_mid RSTA VDDA VDDA sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XCLTP clock_late clock_b clock_late_mid VDDA sg13_hv_pmos w=1.5u l=0.4u as=0.51p ad=0.51p ps=3.68u pd=3.68u
XCLTN clock_late clock_b VSSA VSSA sg13_hv_nmos w=0.75u l=0.45u as=0.255p ad=0.255p ps=2.18u pd=2.18u
XCLTRN clock_late RSTA VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* master write, open while clock_late is high
* 1u pair on a 2u tail overrides the keeper at ss and 3.0 V
XMWD master_qb D master_tail VSSA sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMWDB master_q DB master_tail VSSA sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMCK master_tail clock_late VSSA VSSA sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* master keeper, weak so the write wins
* XMKP2 is a fifth wider, so a master waking with VDDA leans to master_qb high (code 0)
* instead of sitting balanced.
XMKP1 master_q master_qb VDDA VDDA sg13_hv_pmos w=0.5u l=0.8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKN1 master_q master_qb VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMKP2 master_qb master_q VDDA VDDA sg13_hv_pmos w=0.6u l=0.8u as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMKN2 master_qb master_q VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* master reset to code 0
* With the write shut it only has to beat the keeper. It adds about 0.4 fF to master_q.
XMRST master_q RSTA VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* slave write, open while CKA is low
* The clocked devices sit next to slave_q and slave_qb, with the data devices at the rails.
* A shared clocked head and tail dumped their charge into the held slave on the rising
* CKA edge. The pull-downs are about three times the pull-ups, so the falling side leads
* and the two outputs are never high together. The output buffers keep that order, so each
* line's pass device is off before its pull-down turns on, and no current runs from VOFF to VSSA.
XSWPD slave_p_mid master_qb VDDA VDDA sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XSCKP slave_q CKA slave_p_mid VDDA sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XSWPDB slave_pb_mid master_q VDDA VDDA sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XSCKPB slave_qb CKA slave_pb_mid VDDA sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XSWNDB slave_n_mid master_qb VSSA VSSA sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XSCKN slave_q clock_b slave_n_mid VSSA sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XSWND slave_nb_mid master_q VSSA VSSA sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XSCKNB slave_qb clock_b slave_nb_mid VSSA sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* slave keeper, long so the write beats it
XSKP1 slave_q slave_qb VDDA VDDA sg13_hv_pmos w=0.5u l=0.8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSKN1 slave_q slave_qb VSSA VSSA sg13_hv_nmos w=0.5u l=0.8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSKP2 slave_qb slave_q VDDA VDDA sg13_hv_pmos w=0.5u l=0.8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XSKN2 slave_qb slave_q VSSA VSSA sg13_hv_nmos w=0.5u l=0.8u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* slave reset to code 0
* While CKA is low the slave already follows the master's code 0; while CKA is high this
* flips the keeper. It adds about 0.4 fF to slave_q.
XSRST slave_q RSTA VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output buffers, two inverters a side
* The slave's falling side leads, and each pair keeps that order: the first inverter pulls up
* harder than it pulls down, the second pulls down harder than it pulls up. An output device
* then turns off before the other one on its line turns on, so VOFF never sees VSSA.
XBP1 drive_p_b slave_q VDDA VDDA sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XBN1 drive_p_b slave_q VSSA VSSA sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBP2 drive_p drive_p_b VDDA VDDA sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XBN2 drive_p drive_p_b VSSA VSSA sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XBP3 drive_n_b slave_qb VDDA VDDA sg13_hv_pmos w=3u l=0.4u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XBN3 drive_n_b slave_qb VSSA VSSA sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XBP4 drive_n drive_n_b VDDA VDDA sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XBN4 drive_n drive_n_b VSSA VSSA sg13_hv_nmos w=4u l=0.45u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* SWP, on (VSSA) while slave_q is high
* 8u takes an MSB line (0.3 pF of wire and 16 switch gates) to 0.7 mV of VSSA 1 ns into its
* fall in the driver bench at ss_hot
XONP SWP drive_p VSSA VSSA sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
* The pass device drives a source follower into the line, so at three quarters of the pull-down
* the rising gate still lags and the gates cross at 0.37 V there. A 4u one left the MSB line
* short of VOFF when the quiet window opened, and its rise still moved the on unit's common node.
XOFFP SWP drive_n VOFF VSSA sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* SWN, on while slave_qb is high
XONN SWN drive_n VSSA VSSA sg13_hv_nmos w=8u l=0.45u as=2.72p ad=2.72p ps=16.68u pd=16.68u
XOFFN SWN drive_p VOFF VSSA sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* The gate lines' wiring is carried where each line is drawn: dac_analog and the benches.

.ends switch_driver
