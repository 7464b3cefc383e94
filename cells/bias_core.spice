* daptrim bias core
.subckt bias_core VDDA VSSA VREF ENA TRIM4A TRIM3A TRIM2A TRIM1A TRIM0A DRIVE GATE VBP VBC OUTP OUTN

* regulation loop
* The op-amp output (DRIVE) and the follower gate (GATE) are joined one level up.
XOA VDDA VSSA VREF rbtop DRIVE ENA bias_opamp
* follower, 40u/1u keeps its gate at 2.43 V at ss_cold and 3.0 V, so the op-amp output stage keeps 0.57 V
XMF VBP GATE rbtop VSSA sg13_hv_nmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u

* RB, 17 units in series (8.5 kohm)
* The unit is 4u wide, and 7.445u long gives 500 ohm at tt (260 ohm/sq and 17.5 ohm of ends).
XRB01 rbtop rb01 VSSA rppd w=4u l=7.445u
XRB02 rb01 rb02 VSSA rppd w=4u l=7.445u
XRB03 rb02 rb03 VSSA rppd w=4u l=7.445u
XRB04 rb03 rb04 VSSA rppd w=4u l=7.445u
XRB05 rb04 rb05 VSSA rppd w=4u l=7.445u
XRB06 rb05 rb06 VSSA rppd w=4u l=7.445u
XRB07 rb06 rb07 VSSA rppd w=4u l=7.445u
XRB08 rb07 rb08 VSSA rppd w=4u l=7.445u
XRB09 rb08 rb09 VSSA rppd w=4u l=7.445u
XRB10 rb09 rb10 VSSA rppd w=4u l=7.445u
XRB11 rb10 rb11 VSSA rppd w=4u l=7.445u
XRB12 rb11 rb12 VSSA rppd w=4u l=7.445u
XRB13 rb12 rb13 VSSA rppd w=4u l=7.445u
XRB14 rb13 rb14 VSSA rppd w=4u l=7.445u
XRB15 rb14 rb15 VSSA rppd w=4u l=7.445u
XRB16 rb15 rb16 VSSA rppd w=4u l=7.445u
XRB17 rb16 VSSA VSSA rppd w=4u l=7.445u

* terminations, 5 units in parallel (100 ohm each)
XRTP1 OUTP VSSA VSSA rppd w=4u l=7.445u
XRTP2 OUTP VSSA VSSA rppd w=4u l=7.445u
XRTP3 OUTP VSSA VSSA rppd w=4u l=7.445u
XRTP4 OUTP VSSA VSSA rppd w=4u l=7.445u
XRTP5 OUTP VSSA VSSA rppd w=4u l=7.445u
XRTN1 OUTN VSSA VSSA rppd w=4u l=7.445u
XRTN2 OUTN VSSA VSSA rppd w=4u l=7.445u
XRTN3 OUTN VSSA VSSA rppd w=4u l=7.445u
XRTN4 OUTN VSSA VSSA rppd w=4u l=7.445u
XRTN5 OUTN VSSA VSSA rppd w=4u l=7.445u

* mirror master, W_M = 108u (nine unit sources) at trim code 16 with the fixed part and slices 1 to 8
* fixed part, 0.9416 W_M, in fingers as wide as the unit source, so that both carry one current
* density; in 9.2 um fingers the drawn master lost 0.9% of full scale against the units
XMM mid VBP VDDA VDDA sg13_hv_pmos w=96u l=2u ng=8 as=32.64p ad=32.64p ps=192.7u pd=192.7u
* the rest of the fixed part in one narrower finger, which puts the default code on 0.80 V at tt
XMMX mid VBP VDDA VDDA sg13_hv_pmos w=5.55u l=2u as=1.887p ad=1.887p ps=11.78u pd=11.78u
* cascode at the unit cascode density (6u/0.5u per 12u)
XMMC VBP VBC mid VDDA sg13_hv_pmos w=50.85u l=0.5u ng=6 as=17.29p ad=17.29p ps=102.4u pd=102.4u

* trim slices, k times 0.4016% of W_M, each in when its bit is low
* A narrow hv PMOS at l=2u carries the current of a device 0.099 um wider (0.435u gave 22% more than
* its share at tt), so each slice is drawn that much narrower than k times the slice unit and the
* binary ratio holds in current. The slice cascodes keep the unit cascode W/L at l=1u.
* slice 1
XMS0 mid0 VBP VDDA VDDA sg13_hv_pmos w=0.34u l=2u as=0.1156p ad=0.1156p ps=1.36u pd=1.36u
XMSC0 cas0 VBC mid0 VDDA sg13_hv_pmos w=0.34u l=1u as=0.1156p ad=0.1156p ps=1.36u pd=1.36u
XMSW0 VBP TRIM0A cas0 VDDA sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* slice 2
XMS1 mid1 VBP VDDA VDDA sg13_hv_pmos w=0.78u l=2u as=0.2652p ad=0.2652p ps=2.24u pd=2.24u
XMSC1 cas1 VBC mid1 VDDA sg13_hv_pmos w=0.78u l=1u as=0.2652p ad=0.2652p ps=2.24u pd=2.24u
XMSW1 VBP TRIM1A cas1 VDDA sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* slice 4
XMS2 mid2 VBP VDDA VDDA sg13_hv_pmos w=1.66u l=2u as=0.5644p ad=0.5644p ps=4u pd=4u
XMSC2 cas2 VBC mid2 VDDA sg13_hv_pmos w=1.66u l=1u as=0.5644p ad=0.5644p ps=4u pd=4u
XMSW2 VBP TRIM2A cas2 VDDA sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* slice 8
XMS3 mid3 VBP VDDA VDDA sg13_hv_pmos w=3.42u l=2u as=1.163p ad=1.163p ps=7.52u pd=7.52u
XMSC3 cas3 VBC mid3 VDDA sg13_hv_pmos w=3.42u l=1u as=1.163p ad=1.163p ps=7.52u pd=7.52u
XMSW3 VBP TRIM3A cas3 VDDA sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* slice 16
XMS4 mid4 VBP VDDA VDDA sg13_hv_pmos w=6.94u l=2u as=2.36p ad=2.36p ps=14.56u pd=14.56u
XMSC4 cas4 VBC mid4 VDDA sg13_hv_pmos w=6.94u l=1u as=2.36p ad=2.36p ps=14.56u pd=14.56u
XMSW4 VBP TRIM4A cas4 VDDA sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VBC generation
* four unit copies of IB, without a cascode so that it cannot hold VBC high at start-up. With one
* copy VBC took over 1 us to come down after EN rose, and the array overshot by a third meanwhile.
XMPC nbn VBP VDDA VDDA sg13_hv_pmos w=48u l=2u ng=6 as=16.32p ad=16.32p ps=96.68u pd=96.68u
XMND nbn nbn VSSA VSSA sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u
XMNS VBC nbn VSSA VSSA sg13_hv_nmos w=16u l=2u ng=2 as=5.44p ad=5.44p ps=32.68u pd=32.68u
* 8u/2u at 63 uA puts VBC about 1.7 V below VDDA, which leaves the master 0.5 to 0.65 V of drain-source voltage
XMBC VBC VBC VDDA VDDA sg13_hv_pmos w=8u l=2u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* power-down
* VBP goes to VDDA, so the array and every copy carry no current. VBC is left to rest a
* threshold below VDDA on XMBC, so that at start-up it only has to move about 0.15 V against
* VBP through the 10 pF between them. Pulled to VDDA as well, it had 0.65 V to move and
* dragged VBP 0.1 V below its final level, and the array overshot by half.
XMPB VBP ENA VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u


* VBC decoupling
* 10 pF holds VBC still when the unit cascodes' drains jump at a full-scale step, which
* otherwise kicked it by 0.19 V for 40 ns. It is tied to VBP, not VDDA, so VBC comes down
* with VBP when the bias starts and the cascodes never sit off while the follower pulls VBP.
* two halves, because one MIM may hold at most 5625 um2
XCDBC1 VBC VBP cap_cmim w=57.7u l=57.7u
XCDBC2 VBC VBP cap_cmim w=57.7u l=57.7u

.ends bias_core
