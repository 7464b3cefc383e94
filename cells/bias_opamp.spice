* daptrim bias op-amp, two-stage Miller with a PMOS input pair
.subckt bias_opamp VDDA VSSA INP INN OUT ENA

* bias reference
* We set the current with a resistor rather than a self-biased loop, so there is no zero-current state.
* 20u/1u at 20 uA (tt, 3.3 V) keeps Vov near 0.27 V, so the output load stays saturated to VDDA - 0.3 V
XMR pbias pbias VDDA VDDA sg13_hv_pmos w=20u l=1u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* about 110 kohm, (VDDA - VSG) / 20 uA
XRB pbias nres VSSA rppd w=0.5u l=213.8u
* enable switch, small against the resistor
XMEN nres ENA VSSA VSSA sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* input stage
* tail, two copies of the reference (40 uA)
* The slew rate sets how fast the output comes off its upper rail while VDDA ramps; at 20 uA
* the follower gate lagged by 50 ns there and IB overshot by 13%.
XMT tail pbias VDDA VDDA sg13_hv_pmos w=40u l=1u ng=4 as=13.6p ad=13.6p ps=80.68u pd=80.68u
* 20u/2u pair at 20 uA each, long for gain and area for offset
XM1 n1 INP tail tail sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM2 n2 INN tail tail sg13_hv_pmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* mirror load, 2 um long for gain
* The output is taken on the INP side, so OUT rises with INP.
XM3 n2 n2 VSSA VSSA sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u
XM4 n1 n2 VSSA VSSA sg13_hv_nmos w=5u l=2u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* output stage
* four times the mirror load at four times its current, so the systematic offset nulls
XM5 OUT n1 VSSA VSSA sg13_hv_nmos w=20u l=2u ng=2 as=6.8p ad=6.8p ps=40.68u pd=40.68u
* four reference copies (80 uA)
XM6 OUT pbias VDDA VDDA sg13_hv_pmos w=80u l=1u ng=8 as=27.2p ad=27.2p ps=160.68u pd=160.68u

* Miller compensation
* about 2.6 kohm, near 1/gm of XM5, moves the right-half-plane zero well above the crossover
XRZ n1 nz VSSA rppd w=2u l=20u
* 1.2 pF puts the loop crossover at 6.6 to 16 MHz over the corners
XCC nz OUT cap_cmim w=28.3u l=28.3u

* power-down
XMPU pbias ENA VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIP enb ENA VDDA VDDA sg13_hv_pmos w=2u l=0.4u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMIN enb ENA VSSA VSSA sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPD OUT enb VSSA VSSA sg13_hv_nmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPN n1 enb VSSA VSSA sg13_hv_nmos w=1u l=0.45u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends bias_opamp
