# Level shifter: input drive from the logic

## Failure

The level shifter's second input device has its gate on VDDD and its source on IN, so whatever drives IN sinks the latch's fight and the charge of the shifter's OUT node until the latch flips. The benches drove IN from a kit sg13g2_buf_2, but in the macro the thermometer lines come from the logic's own cells (buf_1 or smaller) and EN, TRIM and CLK came straight from the pins. We simulated the shifter alone at ss, -40 C with VDDA at 3.6 V and VDDD at 1.08 V. With an output stage of buf_1 size in front of it (0.74u NMOS, 1.12u PMOS), the falling edge took 1.15 ns from IN to OUT, against 0.41 ns from a buf_2 in the level-shifter bench at the same corner.

## Cause

A falling edge takes 154 fC out of the shifter at that corner (0.63 mA peak), most of it the OUT node discharging through XN2, and the fight with XP2 draws 79 uA after that. A small driver lets IN rise while it sinks this, and XN2 loses its overdrive. Once IN sits 0.2 V up, OUT stays above mid-rail with XP2 fully on. The flow also loaded each thermometer line with 10 fF, while the shifter's input takes 54 fC on a rising edge (50 fF at 1.08 V).

## Fix

Every shifter in the analog part now has its own VDDD input buffer (cells/input_buffer.spice) in front of it, two stages of low-voltage devices with a 3u NMOS and a 4u PMOS at the output. In the level-shifter bench at ss, -40 C it holds IN at 53 mV as OUT falls through mid-rail, and the shifter falls in 0.24 ns and rises in 0.67 ns, with 0.15 ns and 0.17 ns in the buffer. The logic now sees the buffer's 3.7 fF at tt and 5 fF of wire on each thermometer line, and the flow's constraints carry that load (8.7 fF).
