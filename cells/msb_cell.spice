* daptrim MSB cell, sixteen unit cells
.include unit_cell.spice
.subckt msb_cell VDDA VBP VBC SWP SWN OUTP OUTN

* sixteen units written out, one mismatch draw each
XU00 VDDA VBP VBC SWP SWN OUTP OUTN unit_cell
XU01 VDDA VBP VBC SWP SWN OUTP OUTN unit_cell
XU02 VDDA VBP VBC SWP SWN OUTP OUTN unit_cell
XU03 VDDA VBP VBC SWP SWN OUTP OUTN unit_cell
XU04 VDDA VBP VBC SWP SWN OUTP OUTN unit_cell
XU05 VDDA VBP VBC SWP SWN OUTP OUTN unit_cell
XU06 VDDA VBP VBC SWP SWN OUTP OUTN unit_cell
XU07 VDDA VBP VBC SWP SWN OUTP OUTN unit_cell
XU08 VDDA VBP VBC SWP SWN OUTP OUTN unit_cell
XU09 VDDA VBP VBC SWP SWN OUTP OUTN unit_cell
XU10 VDDA VBP VBC SWP SWN OUTP OUTN unit_cell
XU11 VDDA VBP VBC SWP SWN OUTP OUTN unit_cell
XU12 VDDA VBP VBC SWP SWN OUTP OUTN unit_cell
XU13 VDDA VBP VBC SWP SWN OUTP OUTN unit_cell
XU14 VDDA VBP VBC SWP SWN OUTP OUTN unit_cell
XU15 VDDA VBP VBC SWP SWN OUTP OUTN unit_cell

.ends msb_cell
