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

* switch well to substrate
* The kit's diode library has no n-well-to-substrate diode (dantenna and dpantenna are diffusion
* junctions, ddnwpsub a deep n-well), and the SG13G2 Process Specification gives no n-well
* junction capacitance (section 2.17, Parasitic Capacitances). The junction is in the kit's
* bipolar models instead, as the collector-base junction of the pnpMPA, n-well base over
* substrate collector (HBT model library, pnpMPA section): 0.97 fF/um2 at 0 V, vjc 0.58 V,
* mjc 0.3, with no perimeter term. We hold it fixed at the node's 1.1 V, 0.70 fF/um2 or 12.7 fF
* for the 4 um by 4.5 um well, because a bipolar instance would add three inner nodes to each
* of the 255 units. The cell has no substrate port, so it goes to ground, which every deck
* ties to VSSA.
CWELL com 0 12.7f

.ends unit_cell
