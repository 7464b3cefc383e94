* daptrim power-on reset, VDDA and VDDD supervision in the VDDA domain
.subckt power_on_reset VDDA VSSA VDDD ENS ENA RSTA

* VDDA divider, rhigh throughout so the ratio holds over corners and temperature
* Unloaded, the tap would sit near 1.18 V at the release level. XRH is shorted while VDDA
* is not good and adds 2.5% to the lower leg once it is good, which is the hysteresis.
XRT VDDA tap VSSA rhigh w=0.5u l=79.1u
XRB tap guard VSSA rhigh w=0.5u l=8.8u
XRG guard hysteresis VSSA rhigh w=0.5u l=50u
XRH hysteresis VSSA VSSA rhigh w=0.5u l=3.4u
XMH hysteresis vgood_b VSSA VSSA sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* bandgap branches from the tap
* The branch currents are equal when the current is VT ln 8 over XRN, so the tap trips at a
* VBE plus a PTAT term that XRA and the divider's own resistance scale to about 1.18 V, flat
* over temperature. Below the trip the unit branch node (unit) sits above the other (ratio).
XRAU tap unit VSSA rhigh w=0.5u l=79.8u
XQU VSSA VSSA unit pnpMPA a=2p p=6u
XRAR tap ratio VSSA rhigh w=0.5u l=79.8u
XRN ratio ratio_emitter VSSA rhigh w=0.5u l=18.3u
XQR0 VSSA VSSA ratio_emitter pnpMPA a=2p p=6u
XQR1 VSSA VSSA ratio_emitter pnpMPA a=2p p=6u
XQR2 VSSA VSSA ratio_emitter pnpMPA a=2p p=6u
XQR3 VSSA VSSA ratio_emitter pnpMPA a=2p p=6u
XQR4 VSSA VSSA ratio_emitter pnpMPA a=2p p=6u
XQR5 VSSA VSSA ratio_emitter pnpMPA a=2p p=6u
XQR6 VSSA VSSA ratio_emitter pnpMPA a=2p p=6u
XQR7 VSSA VSSA ratio_emitter pnpMPA a=2p p=6u

* comparator bias, about 1 uA from an rhigh resistor
XMBR pbias pbias VDDA VDDA sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* one device, because under KLU a joint between two rhigh has no matrix entry that a
* nodeset could use
XRREF pbias VSSA VSSA rhigh w=0.5u l=744u

* comparator input stage, PMOS pair on the branch nodes
* The branch nodes move apart by only about 0.15 V per volt of tap, and the tap is 0.43 of
* VDDA, so 1 mV of input offset moves the release by roughly 15 mV. Hence the large pair, and
* the long, narrow mirror, whose low gm refers its mismatch to the input at about a third. Over
* 30 mismatch samples the release spreads 47 mV (sigma), against 91 mV with an 8u/2u pair and a
* 2u/4u mirror.
XMT tail pbias VDDA VDDA sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1 mirror unit tail tail sg13_hv_pmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XM2 stage_1 ratio tail tail sg13_hv_pmos w=16u l=4u as=5.44p ad=5.44p ps=32.68u pd=32.68u
XM3 mirror mirror VSSA VSSA sg13_hv_nmos w=2u l=12u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM4 stage_1 mirror VSSA VSSA sg13_hv_nmos w=2u l=12u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* comparator output stage, high when VDDA is above the trip
* twice the mirror load at twice its current, so the systematic offset nulls
XM5 compare stage_1 VSSA VSSA sg13_hv_nmos w=4u l=12u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XM6 compare pbias VDDA VDDA sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* coarse VDDA detector
* Holds the comparator output low until the guard tap, 0.85 of the tap, is a threshold up,
* VDDA 1.8 to 2.2 V. Lower, and at -40 C, the PNPs carry so little that the branch nodes are
* only a few mV apart, and the comparator's offset, in which the mirror's mismatch counts in
* full at these currents, can read VDDA good. Its pull-up is a copy of XM6, so below the
* thresholds, where pbias sits at VSSA, vdda_low rises with VDDA as fast as the comparator
* output, and XMCL holds that output down.
XMCN vdda_low guard VSSA VSSA sg13_hv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCP vdda_low pbias VDDA VDDA sg13_hv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCL compare vdda_low VSSA VSSA sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VDDA good
XIGBP vgood_b compare VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIGBN vgood_b compare VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIGP vgood vgood_b VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIGN vgood vgood_b VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* VDDD good, a level shifter with its input high and a half-width input device
* It flips at a higher VDDD than any real shifter. The weak pull-up and the cross-coupled
* pull-down return it to not good when VDDD collapses, which a real shifter never does.
XRN1 replica_b VDDD VSSA VSSA sg13_hv_nmos w=6u l=0.45u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XRP1 replica_b replica VDDA VDDA sg13_hv_pmos w=0.5u l=0.8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRP2 replica replica_b VDDA VDDA sg13_hv_pmos w=0.5u l=0.8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRPW replica_b VSSA VDDA VDDA sg13_hv_pmos w=0.5u l=20u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XRND replica replica_b VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* both good
XNRP1 not_ready vgood VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNRP2 not_ready replica VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNRN1 not_ready vgood not_ready_mid VSSA sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNRN2 not_ready_mid replica VSSA VSSA sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* release delay, rhigh into a MIM capacitor, emptied at once when a supply is not good
XMDS delay_top not_ready VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XRD delay_top timer VSSA rhigh w=0.5u l=253u
XCD timer VSSA cap_cmim w=25.8u l=25.8u
XMDD timer not_ready VSSA VSSA sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* reset outputs
* The timer is empty at power-up, so RSTA follows VDDA from the first conducting device on.
XID1P timer_b timer VDDA VDDA sg13_hv_pmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XID1N timer_b timer VSSA VSSA sg13_hv_nmos w=0.5u l=1u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XID2P released timer_b VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XID2N released timer_b VSSA VSSA sg13_hv_nmos w=0.5u l=0.45u as=0.17p ad=0.17p ps=1.68u pd=1.68u
* 0.17 pF slows both edges of released to a few ns, so the drivers and the bias core are
* not all switched within one time step
XCR released VSSA cap_cmim w=10.6u l=10.6u
* 30 drivers' reset gates and the row wire, about 0.4 pF
XIRP RSTA released VDDA VDDA sg13_hv_pmos w=6u l=0.4u as=2.04p ad=2.04p ps=12.68u pd=12.68u
XIRN RSTA released VSSA VSSA sg13_hv_nmos w=3u l=0.45u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* bias enable, EN and released
XEAP1 enable_b ENS VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XEAP2 enable_b released VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XEAN1 enable_b ENS enable_mid VSSA sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XEAN2 enable_mid released VSSA VSSA sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* the EN level shifter's own pull-up, which drove the bias core's enable before the reset
XEP ENA enable_b VDDA VDDA sg13_hv_pmos w=0.5u l=0.8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XEN ENA enable_b VSSA VSSA sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends power_on_reset
