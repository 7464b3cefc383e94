* daptrim level shifter, VDDD logic to VDDA
.subckt level_shifter VDDD VDDA VSS IN OUT OUTB

* input pair
* XN2 is driven on its source from IN with its gate on VDDD, so OUT falls without
* waiting for a logic inverter, and the clock falling edge takes this path. Whatever
* drives IN sinks the fight current until the latch flips, so every shifter in the macro
* has its own input buffer (input_buffer) in front of it.
* 12u/0.45u against the 0.5u/0.8u loads flips with VDDD at 1.08 V and VDDA at 3.6 V
* at ss and -40 C, where the input pair has only about 0.3 V of overdrive.
XN1 OUTB IN VSS VSS sg13_hv_nmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XN2 OUT VDDD IN VSS sg13_hv_nmos w=12u l=0.45u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* cross-coupled loads
* narrow and long, so the pull-downs win by a wide margin. The rising edge is slow
* (0.9 ns at ss and 125 C), which only data lines and the uncritical clock edge see
XP1 OUTB OUT VDDA VDDA sg13_hv_pmos w=0.5u l=0.8u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XP2 OUT OUTB VDDA VDDA sg13_hv_pmos w=0.5u l=0.8u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* wire loads
COUT OUT VSS 5f
COUTB OUTB VSS 5f

.ends level_shifter
