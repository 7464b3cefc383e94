* daptrim bias core
.subckt bias_core VDDA VSSA VREF ENA TRIM4A TRIM3A TRIM2A TRIM1A TRIM0A VBP VBC VLOW OUTP OUTN

* regulation loop
XOA VDDA VSSA VREF rbtop drive ENA bias_opamp
* Loop-break point. XMCUT is held on by its gate tie, and the loop testbench opens it by
* pulling loopcut high, which leaves the series Tian probe as the only path to the follower gate.
XMCUT gate loopcut drive VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* about 10 kohm tie, so the testbench can override it with 0.3 mA
XRCUT loopcut VSSA VSSA rppd w=0.5u l=20u
* follower, 40u/1u keeps its gate at 2.43 V at ss_cold and 3.0 V, so the op-amp output stage keeps 0.57 V
XMF VBP gate rbtop VSSA sg13_hv_nmos w=40u l=1u as=13.6p ad=13.6p ps=80.68u pd=80.68u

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
* fixed part, 0.9416 W_M
XMM mid VBP VDDA VDDA sg13_hv_pmos w=101.69u l=2u as=34.57p ad=34.57p ps=204.1u pd=204.1u
* cascode at the unit cascode density (6u/0.5u per 12u)
XMMC VBP VBC mid VDDA sg13_hv_pmos w=50.85u l=0.5u as=17.29p ad=17.29p ps=102.4u pd=102.4u

* trim slices, k times 0.4016% of W_M, each in when its bit is low
* The slice cascodes keep the unit cascode W/L at l=1u, so slice 1 stays above the 0.30 um minimum width.
* slice 1
XMS0 mid0 VBP VDDA VDDA sg13_hv_pmos w=0.4337u l=2u as=0.1475p ad=0.1475p ps=1.547u pd=1.547u
XMSC0 cas0 VBC mid0 VDDA sg13_hv_pmos w=0.4337u l=1u as=0.1475p ad=0.1475p ps=1.547u pd=1.547u
XMSW0 VBP TRIM0A cas0 VDDA sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* slice 2
XMS1 mid1 VBP VDDA VDDA sg13_hv_pmos w=0.8675u l=2u as=0.295p ad=0.295p ps=2.415u pd=2.415u
XMSC1 cas1 VBC mid1 VDDA sg13_hv_pmos w=0.8675u l=1u as=0.295p ad=0.295p ps=2.415u pd=2.415u
XMSW1 VBP TRIM1A cas1 VDDA sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* slice 4
XMS2 mid2 VBP VDDA VDDA sg13_hv_pmos w=1.7349u l=2u as=0.5899p ad=0.5899p ps=4.15u pd=4.15u
XMSC2 cas2 VBC mid2 VDDA sg13_hv_pmos w=1.7349u l=1u as=0.5899p ad=0.5899p ps=4.15u pd=4.15u
XMSW2 VBP TRIM2A cas2 VDDA sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* slice 8
XMS3 mid3 VBP VDDA VDDA sg13_hv_pmos w=3.4698u l=2u as=1.18p ad=1.18p ps=7.62u pd=7.62u
XMSC3 cas3 VBC mid3 VDDA sg13_hv_pmos w=3.4698u l=1u as=1.18p ad=1.18p ps=7.62u pd=7.62u
XMSW3 VBP TRIM3A cas3 VDDA sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
* slice 16
XMS4 mid4 VBP VDDA VDDA sg13_hv_pmos w=6.9397u l=2u as=2.359p ad=2.359p ps=14.56u pd=14.56u
XMSC4 cas4 VBC mid4 VDDA sg13_hv_pmos w=6.9397u l=1u as=2.359p ad=2.359p ps=14.56u pd=14.56u
XMSW4 VBP TRIM4A cas4 VDDA sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VBC generation
* one unit copy of IB, without a cascode so that it cannot hold VBC high at start-up
XMPC nbn VBP VDDA VDDA sg13_hv_pmos w=12u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMND nbn nbn VSSA VSSA sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNS VBC nbn VSSA VSSA sg13_hv_nmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
* 2u/2u at 15.7 uA puts VBC about 1.7 V below VDDA, which leaves the master 0.5 to 0.65 V of drain-source voltage
XMBC VBC VBC VDDA VDDA sg13_hv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* VLOW generation
* two unit copies of IB (31.4 uA) into 19 units (9.5 kohm), so VLOW = VREF * 2/9 * 19/17, about 0.30 V, and tracks the rppd corner
XML lmid VBP VDDA VDDA sg13_hv_pmos w=24u l=2u as=8.16p ad=8.16p ps=48.68u pd=48.68u
XMLC VLOW VBC lmid VDDA sg13_hv_pmos w=12u l=0.5u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XRL01 VLOW rl01 VSSA rppd w=4u l=7.445u
XRL02 rl01 rl02 VSSA rppd w=4u l=7.445u
XRL03 rl02 rl03 VSSA rppd w=4u l=7.445u
XRL04 rl03 rl04 VSSA rppd w=4u l=7.445u
XRL05 rl04 rl05 VSSA rppd w=4u l=7.445u
XRL06 rl05 rl06 VSSA rppd w=4u l=7.445u
XRL07 rl06 rl07 VSSA rppd w=4u l=7.445u
XRL08 rl07 rl08 VSSA rppd w=4u l=7.445u
XRL09 rl08 rl09 VSSA rppd w=4u l=7.445u
XRL10 rl09 rl10 VSSA rppd w=4u l=7.445u
XRL11 rl10 rl11 VSSA rppd w=4u l=7.445u
XRL12 rl11 rl12 VSSA rppd w=4u l=7.445u
XRL13 rl12 rl13 VSSA rppd w=4u l=7.445u
XRL14 rl13 rl14 VSSA rppd w=4u l=7.445u
XRL15 rl14 rl15 VSSA rppd w=4u l=7.445u
XRL16 rl15 rl16 VSSA rppd w=4u l=7.445u
XRL17 rl16 rl17 VSSA rppd w=4u l=7.445u
XRL18 rl17 rl18 VSSA rppd w=4u l=7.445u
XRL19 rl18 VSSA VSSA rppd w=4u l=7.445u

* power-down
* VBP and VBC go to VDDA, so the array and both copies carry no current and VLOW falls to VSSA through its resistor.
XMPB VBP ENA VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPV VBC ENA VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIP enb ENA VDDA VDDA sg13_hv_pmos w=1u l=0.4u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMIN enb ENA VSSA VSSA sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
* The op-amp output falls to VSSA, but XMCUT cannot pass it below a threshold, so the follower gate gets its own pull-down.
XMGD gate enb VSSA VSSA sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads
CWBP VBP VSSA 200f
CWBC VBC VSSA 200f
CWLO VLOW VSSA 200f

* VBC decoupling
* 10 pF to VDDA holds VBC still when the unit cascodes' drains jump at a full-scale step. Without
* it VBC kicked up 0.19 V and took 40 ns to recover, which put 0.5 LSB of history into the output.
XCDBC VBC VDDA cap_cmim w=81.6u l=81.6u

.ends bias_core
