* daptrim unit current cell
.subckt unit_cell VDDA VBP VBC SWP SWN OUTP OUTN

* current source
* 24 um2 of gate holds sigma(I)/I near 0.4%; W/L of 6 keeps Vov near 0.45 V for headroom at 3.0 V
XMS src VBP VDDA VDDA sg13_hv_pmos w=12u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u

* cascode
XMC com VBC src VDDA sg13_hv_pmos w=6u l=0.5u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* switch pair
* bodies on the common node, so no body effect raises the common node
* 2 um keeps each switch drain near 1 fF on the output lines
XSP OUTP SWP com com sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XSN OUTN SWN com com sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* The switch well's junction to the substrate (10.6 fF at 1.1 V for the drawn well) is not in
* this schematic, because LVS can't match an ideal capacitor. layout/pex.py adds it to the
* drawn array's extraction, which the whole-macro benches simulate.

.ends unit_cell
