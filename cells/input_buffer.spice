* daptrim input buffer, VDDD line into its level shifter
.subckt input_buffer VDDD VSS IN OUT

* The shifter's XN2 is driven on its source, so this buffer sinks the shifter's fight and the
* charge of its OUT node until the latch flips. Simulated on the shifter alone at ss, -40 C,
* VDDA 3.6 V and VDDD 1.08 V: XP2 fully on against XN2 draws 79 uA (104 uA at ff, -40 C), a
* falling edge takes 154 fC out of the shifter (0.63 mA peak) and a rising edge puts 54 fC in
* (50 fF at 1.08 V). Once IN sits 0.2 V up, XN2 can no longer pull OUT below mid-rail.

* input stage
* small, so the logic cell sees 3.7 fF (input charge over a 1.2 V edge at tt), and about a
* quarter of the output stage's gate width
XP1 mid IN VDDD VDDD sg13_lv_pmos w=1.2u l=0.13u as=0.408p ad=0.408p ps=3.08u pd=3.08u
XN1 mid IN VSS VSS sg13_lv_nmos w=0.64u l=0.13u as=0.2176p ad=0.2176p ps=1.96u pd=1.96u

* output stage
* 3u holds IN at 20 mV against the static fight, and at 53 mV as OUT falls through mid-rail
* in the level-shifter bench at ss, -40 C, where the shifter falls in 0.24 ns (0.41 ns from
* a buf_2, 1.15 ns from an output stage of buf_1 size)
XN2 OUT mid VSS VSS sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
* 4u charges the 50 fF of shifter input in 0.17 ns there, and the shifter rises in 0.67 ns
* (0.72 ns from a buf_2)
XP2 OUT mid VDDD VDDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends input_buffer
