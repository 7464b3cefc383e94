* daptrim current array, 255 units and their dummies in the symmetric switching order
.include unit_cell.spice
.include unit_dummy.spice

.subckt current_array VDDA VSSA VBP VBC SWPM0 SWPM1 SWPM2 SWPM3 SWPM4 SWPM5 SWPM6 SWPM7 SWPM8 SWPM9 SWPM10 SWPM11 SWPM12 SWPM13 SWPM14 SWNM0 SWNM1 SWNM2 SWNM3 SWNM4 SWNM5 SWNM6 SWNM7 SWNM8 SWNM9 SWNM10 SWNM11 SWNM12 SWNM13 SWNM14
+ SWPL0 SWPL1 SWPL2 SWPL3 SWPL4 SWPL5 SWPL6 SWPL7 SWPL8 SWPL9 SWPL10 SWPL11 SWPL12 SWPL13 SWPL14 SWNL0 SWNL1 SWNL2 SWNL3 SWNL4 SWNL5 SWNL6 SWNL7 SWNL8 SWNL9 SWNL10 SWNL11 SWNL12 SWNL13 SWNL14 OUTP OUTN

* Sites are named by drawn row and column (model/array_order.py). MSB cell k holds one unit in
* every 4 by 4 block, LSB unit l one unit at the sixteenth place of its block. Dummies, in the
* ring and at the grid's one spare place, have every terminal on VDDA, so they carry no current
* and load no line. VSSA only ties the ring's substrate taps.

* row 0 (ring)
XUR00C00 VDDA unit_dummy
XUR00C01 VDDA unit_dummy
XUR00C02 VDDA unit_dummy
XUR00C03 VDDA unit_dummy
XUR00C04 VDDA unit_dummy
XUR00C05 VDDA unit_dummy
XUR00C06 VDDA unit_dummy
XUR00C07 VDDA unit_dummy
XUR00C08 VDDA unit_dummy
XUR00C09 VDDA unit_dummy
XUR00C10 VDDA unit_dummy
XUR00C11 VDDA unit_dummy
XUR00C12 VDDA unit_dummy
XUR00C13 VDDA unit_dummy
XUR00C14 VDDA unit_dummy
XUR00C15 VDDA unit_dummy
XUR00C16 VDDA unit_dummy
XUR00C17 VDDA unit_dummy

* row 1
XUR01C00 VDDA unit_dummy
XUR01C01 VDDA VBP VBC SWPM10 SWNM10 OUTP OUTN unit_cell
XUR01C02 VDDA VBP VBC SWPM13 SWNM13 OUTP OUTN unit_cell
XUR01C03 VDDA VBP VBC SWPM4 SWNM4 OUTP OUTN unit_cell
XUR01C04 VDDA VBP VBC SWPM8 SWNM8 OUTP OUTN unit_cell
XUR01C05 VDDA VBP VBC SWPM10 SWNM10 OUTP OUTN unit_cell
XUR01C06 VDDA VBP VBC SWPM13 SWNM13 OUTP OUTN unit_cell
XUR01C07 VDDA VBP VBC SWPM4 SWNM4 OUTP OUTN unit_cell
XUR01C08 VDDA VBP VBC SWPM8 SWNM8 OUTP OUTN unit_cell
XUR01C09 VDDA VBP VBC SWPM10 SWNM10 OUTP OUTN unit_cell
XUR01C10 VDDA VBP VBC SWPM13 SWNM13 OUTP OUTN unit_cell
XUR01C11 VDDA VBP VBC SWPM4 SWNM4 OUTP OUTN unit_cell
XUR01C12 VDDA VBP VBC SWPM8 SWNM8 OUTP OUTN unit_cell
XUR01C13 VDDA VBP VBC SWPM10 SWNM10 OUTP OUTN unit_cell
XUR01C14 VDDA VBP VBC SWPM13 SWNM13 OUTP OUTN unit_cell
XUR01C15 VDDA VBP VBC SWPM4 SWNM4 OUTP OUTN unit_cell
XUR01C16 VDDA VBP VBC SWPM8 SWNM8 OUTP OUTN unit_cell
XUR01C17 VDDA unit_dummy

* row 2
XUR02C00 VDDA unit_dummy
XUR02C01 VDDA VBP VBC SWPM2 SWNM2 OUTP OUTN unit_cell
XUR02C02 VDDA VBP VBC SWPM0 SWNM0 OUTP OUTN unit_cell
XUR02C03 VDDA VBP VBC SWPL2 SWNL2 OUTP OUTN unit_cell
XUR02C04 VDDA VBP VBC SWPM6 SWNM6 OUTP OUTN unit_cell
XUR02C05 VDDA VBP VBC SWPM2 SWNM2 OUTP OUTN unit_cell
XUR02C06 VDDA VBP VBC SWPM0 SWNM0 OUTP OUTN unit_cell
XUR02C07 VDDA VBP VBC SWPL0 SWNL0 OUTP OUTN unit_cell
XUR02C08 VDDA VBP VBC SWPM6 SWNM6 OUTP OUTN unit_cell
XUR02C09 VDDA VBP VBC SWPM2 SWNM2 OUTP OUTN unit_cell
XUR02C10 VDDA VBP VBC SWPM0 SWNM0 OUTP OUTN unit_cell
XUR02C11 VDDA VBP VBC SWPL4 SWNL4 OUTP OUTN unit_cell
XUR02C12 VDDA VBP VBC SWPM6 SWNM6 OUTP OUTN unit_cell
XUR02C13 VDDA VBP VBC SWPM2 SWNM2 OUTP OUTN unit_cell
XUR02C14 VDDA VBP VBC SWPM0 SWNM0 OUTP OUTN unit_cell
XUR02C15 VDDA VBP VBC SWPL11 SWNL11 OUTP OUTN unit_cell
XUR02C16 VDDA VBP VBC SWPM6 SWNM6 OUTP OUTN unit_cell
XUR02C17 VDDA unit_dummy

* row 3
XUR03C00 VDDA unit_dummy
XUR03C01 VDDA VBP VBC SWPM5 SWNM5 OUTP OUTN unit_cell
XUR03C02 VDDA VBP VBC SWPM14 SWNM14 OUTP OUTN unit_cell
XUR03C03 VDDA VBP VBC SWPM3 SWNM3 OUTP OUTN unit_cell
XUR03C04 VDDA VBP VBC SWPM11 SWNM11 OUTP OUTN unit_cell
XUR03C05 VDDA VBP VBC SWPM5 SWNM5 OUTP OUTN unit_cell
XUR03C06 VDDA VBP VBC SWPM14 SWNM14 OUTP OUTN unit_cell
XUR03C07 VDDA VBP VBC SWPM3 SWNM3 OUTP OUTN unit_cell
XUR03C08 VDDA VBP VBC SWPM11 SWNM11 OUTP OUTN unit_cell
XUR03C09 VDDA VBP VBC SWPM5 SWNM5 OUTP OUTN unit_cell
XUR03C10 VDDA VBP VBC SWPM14 SWNM14 OUTP OUTN unit_cell
XUR03C11 VDDA VBP VBC SWPM3 SWNM3 OUTP OUTN unit_cell
XUR03C12 VDDA VBP VBC SWPM11 SWNM11 OUTP OUTN unit_cell
XUR03C13 VDDA VBP VBC SWPM5 SWNM5 OUTP OUTN unit_cell
XUR03C14 VDDA VBP VBC SWPM14 SWNM14 OUTP OUTN unit_cell
XUR03C15 VDDA VBP VBC SWPM3 SWNM3 OUTP OUTN unit_cell
XUR03C16 VDDA VBP VBC SWPM11 SWNM11 OUTP OUTN unit_cell
XUR03C17 VDDA unit_dummy

* row 4
XUR04C00 VDDA unit_dummy
XUR04C01 VDDA VBP VBC SWPM7 SWNM7 OUTP OUTN unit_cell
XUR04C02 VDDA VBP VBC SWPM9 SWNM9 OUTP OUTN unit_cell
XUR04C03 VDDA VBP VBC SWPM12 SWNM12 OUTP OUTN unit_cell
XUR04C04 VDDA VBP VBC SWPM1 SWNM1 OUTP OUTN unit_cell
XUR04C05 VDDA VBP VBC SWPM7 SWNM7 OUTP OUTN unit_cell
XUR04C06 VDDA VBP VBC SWPM9 SWNM9 OUTP OUTN unit_cell
XUR04C07 VDDA VBP VBC SWPM12 SWNM12 OUTP OUTN unit_cell
XUR04C08 VDDA VBP VBC SWPM1 SWNM1 OUTP OUTN unit_cell
XUR04C09 VDDA VBP VBC SWPM7 SWNM7 OUTP OUTN unit_cell
XUR04C10 VDDA VBP VBC SWPM9 SWNM9 OUTP OUTN unit_cell
XUR04C11 VDDA VBP VBC SWPM12 SWNM12 OUTP OUTN unit_cell
XUR04C12 VDDA VBP VBC SWPM1 SWNM1 OUTP OUTN unit_cell
XUR04C13 VDDA VBP VBC SWPM7 SWNM7 OUTP OUTN unit_cell
XUR04C14 VDDA VBP VBC SWPM9 SWNM9 OUTP OUTN unit_cell
XUR04C15 VDDA VBP VBC SWPM12 SWNM12 OUTP OUTN unit_cell
XUR04C16 VDDA VBP VBC SWPM1 SWNM1 OUTP OUTN unit_cell
XUR04C17 VDDA unit_dummy

* row 5
XUR05C00 VDDA unit_dummy
XUR05C01 VDDA VBP VBC SWPM10 SWNM10 OUTP OUTN unit_cell
XUR05C02 VDDA VBP VBC SWPM13 SWNM13 OUTP OUTN unit_cell
XUR05C03 VDDA VBP VBC SWPM4 SWNM4 OUTP OUTN unit_cell
XUR05C04 VDDA VBP VBC SWPM8 SWNM8 OUTP OUTN unit_cell
XUR05C05 VDDA VBP VBC SWPM10 SWNM10 OUTP OUTN unit_cell
XUR05C06 VDDA VBP VBC SWPM13 SWNM13 OUTP OUTN unit_cell
XUR05C07 VDDA VBP VBC SWPM4 SWNM4 OUTP OUTN unit_cell
XUR05C08 VDDA VBP VBC SWPM8 SWNM8 OUTP OUTN unit_cell
XUR05C09 VDDA VBP VBC SWPM10 SWNM10 OUTP OUTN unit_cell
XUR05C10 VDDA VBP VBC SWPM13 SWNM13 OUTP OUTN unit_cell
XUR05C11 VDDA VBP VBC SWPM4 SWNM4 OUTP OUTN unit_cell
XUR05C12 VDDA VBP VBC SWPM8 SWNM8 OUTP OUTN unit_cell
XUR05C13 VDDA VBP VBC SWPM10 SWNM10 OUTP OUTN unit_cell
XUR05C14 VDDA VBP VBC SWPM13 SWNM13 OUTP OUTN unit_cell
XUR05C15 VDDA VBP VBC SWPM4 SWNM4 OUTP OUTN unit_cell
XUR05C16 VDDA VBP VBC SWPM8 SWNM8 OUTP OUTN unit_cell
XUR05C17 VDDA unit_dummy

* row 6
XUR06C00 VDDA unit_dummy
XUR06C01 VDDA VBP VBC SWPM2 SWNM2 OUTP OUTN unit_cell
XUR06C02 VDDA VBP VBC SWPM0 SWNM0 OUTP OUTN unit_cell
XUR06C03 VDDA VBP VBC SWPL6 SWNL6 OUTP OUTN unit_cell
XUR06C04 VDDA VBP VBC SWPM6 SWNM6 OUTP OUTN unit_cell
XUR06C05 VDDA VBP VBC SWPM2 SWNM2 OUTP OUTN unit_cell
XUR06C06 VDDA VBP VBC SWPM0 SWNM0 OUTP OUTN unit_cell
XUR06C07 VDDA VBP VBC SWPL12 SWNL12 OUTP OUTN unit_cell
XUR06C08 VDDA VBP VBC SWPM6 SWNM6 OUTP OUTN unit_cell
XUR06C09 VDDA VBP VBC SWPM2 SWNM2 OUTP OUTN unit_cell
XUR06C10 VDDA VBP VBC SWPM0 SWNM0 OUTP OUTN unit_cell
XUR06C11 VDDA VBP VBC SWPL8 SWNL8 OUTP OUTN unit_cell
XUR06C12 VDDA VBP VBC SWPM6 SWNM6 OUTP OUTN unit_cell
XUR06C13 VDDA VBP VBC SWPM2 SWNM2 OUTP OUTN unit_cell
XUR06C14 VDDA VBP VBC SWPM0 SWNM0 OUTP OUTN unit_cell
XUR06C15 VDDA unit_dummy
XUR06C16 VDDA VBP VBC SWPM6 SWNM6 OUTP OUTN unit_cell
XUR06C17 VDDA unit_dummy

* row 7
XUR07C00 VDDA unit_dummy
XUR07C01 VDDA VBP VBC SWPM5 SWNM5 OUTP OUTN unit_cell
XUR07C02 VDDA VBP VBC SWPM14 SWNM14 OUTP OUTN unit_cell
XUR07C03 VDDA VBP VBC SWPM3 SWNM3 OUTP OUTN unit_cell
XUR07C04 VDDA VBP VBC SWPM11 SWNM11 OUTP OUTN unit_cell
XUR07C05 VDDA VBP VBC SWPM5 SWNM5 OUTP OUTN unit_cell
XUR07C06 VDDA VBP VBC SWPM14 SWNM14 OUTP OUTN unit_cell
XUR07C07 VDDA VBP VBC SWPM3 SWNM3 OUTP OUTN unit_cell
XUR07C08 VDDA VBP VBC SWPM11 SWNM11 OUTP OUTN unit_cell
XUR07C09 VDDA VBP VBC SWPM5 SWNM5 OUTP OUTN unit_cell
XUR07C10 VDDA VBP VBC SWPM14 SWNM14 OUTP OUTN unit_cell
XUR07C11 VDDA VBP VBC SWPM3 SWNM3 OUTP OUTN unit_cell
XUR07C12 VDDA VBP VBC SWPM11 SWNM11 OUTP OUTN unit_cell
XUR07C13 VDDA VBP VBC SWPM5 SWNM5 OUTP OUTN unit_cell
XUR07C14 VDDA VBP VBC SWPM14 SWNM14 OUTP OUTN unit_cell
XUR07C15 VDDA VBP VBC SWPM3 SWNM3 OUTP OUTN unit_cell
XUR07C16 VDDA VBP VBC SWPM11 SWNM11 OUTP OUTN unit_cell
XUR07C17 VDDA unit_dummy

* row 8
XUR08C00 VDDA unit_dummy
XUR08C01 VDDA VBP VBC SWPM7 SWNM7 OUTP OUTN unit_cell
XUR08C02 VDDA VBP VBC SWPM9 SWNM9 OUTP OUTN unit_cell
XUR08C03 VDDA VBP VBC SWPM12 SWNM12 OUTP OUTN unit_cell
XUR08C04 VDDA VBP VBC SWPM1 SWNM1 OUTP OUTN unit_cell
XUR08C05 VDDA VBP VBC SWPM7 SWNM7 OUTP OUTN unit_cell
XUR08C06 VDDA VBP VBC SWPM9 SWNM9 OUTP OUTN unit_cell
XUR08C07 VDDA VBP VBC SWPM12 SWNM12 OUTP OUTN unit_cell
XUR08C08 VDDA VBP VBC SWPM1 SWNM1 OUTP OUTN unit_cell
XUR08C09 VDDA VBP VBC SWPM7 SWNM7 OUTP OUTN unit_cell
XUR08C10 VDDA VBP VBC SWPM9 SWNM9 OUTP OUTN unit_cell
XUR08C11 VDDA VBP VBC SWPM12 SWNM12 OUTP OUTN unit_cell
XUR08C12 VDDA VBP VBC SWPM1 SWNM1 OUTP OUTN unit_cell
XUR08C13 VDDA VBP VBC SWPM7 SWNM7 OUTP OUTN unit_cell
XUR08C14 VDDA VBP VBC SWPM9 SWNM9 OUTP OUTN unit_cell
XUR08C15 VDDA VBP VBC SWPM12 SWNM12 OUTP OUTN unit_cell
XUR08C16 VDDA VBP VBC SWPM1 SWNM1 OUTP OUTN unit_cell
XUR08C17 VDDA unit_dummy

* row 9
XUR09C00 VDDA unit_dummy
XUR09C01 VDDA VBP VBC SWPM10 SWNM10 OUTP OUTN unit_cell
XUR09C02 VDDA VBP VBC SWPM13 SWNM13 OUTP OUTN unit_cell
XUR09C03 VDDA VBP VBC SWPM4 SWNM4 OUTP OUTN unit_cell
XUR09C04 VDDA VBP VBC SWPM8 SWNM8 OUTP OUTN unit_cell
XUR09C05 VDDA VBP VBC SWPM10 SWNM10 OUTP OUTN unit_cell
XUR09C06 VDDA VBP VBC SWPM13 SWNM13 OUTP OUTN unit_cell
XUR09C07 VDDA VBP VBC SWPM4 SWNM4 OUTP OUTN unit_cell
XUR09C08 VDDA VBP VBC SWPM8 SWNM8 OUTP OUTN unit_cell
XUR09C09 VDDA VBP VBC SWPM10 SWNM10 OUTP OUTN unit_cell
XUR09C10 VDDA VBP VBC SWPM13 SWNM13 OUTP OUTN unit_cell
XUR09C11 VDDA VBP VBC SWPM4 SWNM4 OUTP OUTN unit_cell
XUR09C12 VDDA VBP VBC SWPM8 SWNM8 OUTP OUTN unit_cell
XUR09C13 VDDA VBP VBC SWPM10 SWNM10 OUTP OUTN unit_cell
XUR09C14 VDDA VBP VBC SWPM13 SWNM13 OUTP OUTN unit_cell
XUR09C15 VDDA VBP VBC SWPM4 SWNM4 OUTP OUTN unit_cell
XUR09C16 VDDA VBP VBC SWPM8 SWNM8 OUTP OUTN unit_cell
XUR09C17 VDDA unit_dummy

* row 10
XUR10C00 VDDA unit_dummy
XUR10C01 VDDA VBP VBC SWPM2 SWNM2 OUTP OUTN unit_cell
XUR10C02 VDDA VBP VBC SWPM0 SWNM0 OUTP OUTN unit_cell
XUR10C03 VDDA VBP VBC SWPL14 SWNL14 OUTP OUTN unit_cell
XUR10C04 VDDA VBP VBC SWPM6 SWNM6 OUTP OUTN unit_cell
XUR10C05 VDDA VBP VBC SWPM2 SWNM2 OUTP OUTN unit_cell
XUR10C06 VDDA VBP VBC SWPM0 SWNM0 OUTP OUTN unit_cell
XUR10C07 VDDA VBP VBC SWPL7 SWNL7 OUTP OUTN unit_cell
XUR10C08 VDDA VBP VBC SWPM6 SWNM6 OUTP OUTN unit_cell
XUR10C09 VDDA VBP VBC SWPM2 SWNM2 OUTP OUTN unit_cell
XUR10C10 VDDA VBP VBC SWPM0 SWNM0 OUTP OUTN unit_cell
XUR10C11 VDDA VBP VBC SWPL3 SWNL3 OUTP OUTN unit_cell
XUR10C12 VDDA VBP VBC SWPM6 SWNM6 OUTP OUTN unit_cell
XUR10C13 VDDA VBP VBC SWPM2 SWNM2 OUTP OUTN unit_cell
XUR10C14 VDDA VBP VBC SWPM0 SWNM0 OUTP OUTN unit_cell
XUR10C15 VDDA VBP VBC SWPL13 SWNL13 OUTP OUTN unit_cell
XUR10C16 VDDA VBP VBC SWPM6 SWNM6 OUTP OUTN unit_cell
XUR10C17 VDDA unit_dummy

* row 11
XUR11C00 VDDA unit_dummy
XUR11C01 VDDA VBP VBC SWPM5 SWNM5 OUTP OUTN unit_cell
XUR11C02 VDDA VBP VBC SWPM14 SWNM14 OUTP OUTN unit_cell
XUR11C03 VDDA VBP VBC SWPM3 SWNM3 OUTP OUTN unit_cell
XUR11C04 VDDA VBP VBC SWPM11 SWNM11 OUTP OUTN unit_cell
XUR11C05 VDDA VBP VBC SWPM5 SWNM5 OUTP OUTN unit_cell
XUR11C06 VDDA VBP VBC SWPM14 SWNM14 OUTP OUTN unit_cell
XUR11C07 VDDA VBP VBC SWPM3 SWNM3 OUTP OUTN unit_cell
XUR11C08 VDDA VBP VBC SWPM11 SWNM11 OUTP OUTN unit_cell
XUR11C09 VDDA VBP VBC SWPM5 SWNM5 OUTP OUTN unit_cell
XUR11C10 VDDA VBP VBC SWPM14 SWNM14 OUTP OUTN unit_cell
XUR11C11 VDDA VBP VBC SWPM3 SWNM3 OUTP OUTN unit_cell
XUR11C12 VDDA VBP VBC SWPM11 SWNM11 OUTP OUTN unit_cell
XUR11C13 VDDA VBP VBC SWPM5 SWNM5 OUTP OUTN unit_cell
XUR11C14 VDDA VBP VBC SWPM14 SWNM14 OUTP OUTN unit_cell
XUR11C15 VDDA VBP VBC SWPM3 SWNM3 OUTP OUTN unit_cell
XUR11C16 VDDA VBP VBC SWPM11 SWNM11 OUTP OUTN unit_cell
XUR11C17 VDDA unit_dummy

* row 12
XUR12C00 VDDA unit_dummy
XUR12C01 VDDA VBP VBC SWPM7 SWNM7 OUTP OUTN unit_cell
XUR12C02 VDDA VBP VBC SWPM9 SWNM9 OUTP OUTN unit_cell
XUR12C03 VDDA VBP VBC SWPM12 SWNM12 OUTP OUTN unit_cell
XUR12C04 VDDA VBP VBC SWPM1 SWNM1 OUTP OUTN unit_cell
XUR12C05 VDDA VBP VBC SWPM7 SWNM7 OUTP OUTN unit_cell
XUR12C06 VDDA VBP VBC SWPM9 SWNM9 OUTP OUTN unit_cell
XUR12C07 VDDA VBP VBC SWPM12 SWNM12 OUTP OUTN unit_cell
XUR12C08 VDDA VBP VBC SWPM1 SWNM1 OUTP OUTN unit_cell
XUR12C09 VDDA VBP VBC SWPM7 SWNM7 OUTP OUTN unit_cell
XUR12C10 VDDA VBP VBC SWPM9 SWNM9 OUTP OUTN unit_cell
XUR12C11 VDDA VBP VBC SWPM12 SWNM12 OUTP OUTN unit_cell
XUR12C12 VDDA VBP VBC SWPM1 SWNM1 OUTP OUTN unit_cell
XUR12C13 VDDA VBP VBC SWPM7 SWNM7 OUTP OUTN unit_cell
XUR12C14 VDDA VBP VBC SWPM9 SWNM9 OUTP OUTN unit_cell
XUR12C15 VDDA VBP VBC SWPM12 SWNM12 OUTP OUTN unit_cell
XUR12C16 VDDA VBP VBC SWPM1 SWNM1 OUTP OUTN unit_cell
XUR12C17 VDDA unit_dummy

* row 13
XUR13C00 VDDA unit_dummy
XUR13C01 VDDA VBP VBC SWPM10 SWNM10 OUTP OUTN unit_cell
XUR13C02 VDDA VBP VBC SWPM13 SWNM13 OUTP OUTN unit_cell
XUR13C03 VDDA VBP VBC SWPM4 SWNM4 OUTP OUTN unit_cell
XUR13C04 VDDA VBP VBC SWPM8 SWNM8 OUTP OUTN unit_cell
XUR13C05 VDDA VBP VBC SWPM10 SWNM10 OUTP OUTN unit_cell
XUR13C06 VDDA VBP VBC SWPM13 SWNM13 OUTP OUTN unit_cell
XUR13C07 VDDA VBP VBC SWPM4 SWNM4 OUTP OUTN unit_cell
XUR13C08 VDDA VBP VBC SWPM8 SWNM8 OUTP OUTN unit_cell
XUR13C09 VDDA VBP VBC SWPM10 SWNM10 OUTP OUTN unit_cell
XUR13C10 VDDA VBP VBC SWPM13 SWNM13 OUTP OUTN unit_cell
XUR13C11 VDDA VBP VBC SWPM4 SWNM4 OUTP OUTN unit_cell
XUR13C12 VDDA VBP VBC SWPM8 SWNM8 OUTP OUTN unit_cell
XUR13C13 VDDA VBP VBC SWPM10 SWNM10 OUTP OUTN unit_cell
XUR13C14 VDDA VBP VBC SWPM13 SWNM13 OUTP OUTN unit_cell
XUR13C15 VDDA VBP VBC SWPM4 SWNM4 OUTP OUTN unit_cell
XUR13C16 VDDA VBP VBC SWPM8 SWNM8 OUTP OUTN unit_cell
XUR13C17 VDDA unit_dummy

* row 14
XUR14C00 VDDA unit_dummy
XUR14C01 VDDA VBP VBC SWPM2 SWNM2 OUTP OUTN unit_cell
XUR14C02 VDDA VBP VBC SWPM0 SWNM0 OUTP OUTN unit_cell
XUR14C03 VDDA VBP VBC SWPL9 SWNL9 OUTP OUTN unit_cell
XUR14C04 VDDA VBP VBC SWPM6 SWNM6 OUTP OUTN unit_cell
XUR14C05 VDDA VBP VBC SWPM2 SWNM2 OUTP OUTN unit_cell
XUR14C06 VDDA VBP VBC SWPM0 SWNM0 OUTP OUTN unit_cell
XUR14C07 VDDA VBP VBC SWPL10 SWNL10 OUTP OUTN unit_cell
XUR14C08 VDDA VBP VBC SWPM6 SWNM6 OUTP OUTN unit_cell
XUR14C09 VDDA VBP VBC SWPM2 SWNM2 OUTP OUTN unit_cell
XUR14C10 VDDA VBP VBC SWPM0 SWNM0 OUTP OUTN unit_cell
XUR14C11 VDDA VBP VBC SWPL5 SWNL5 OUTP OUTN unit_cell
XUR14C12 VDDA VBP VBC SWPM6 SWNM6 OUTP OUTN unit_cell
XUR14C13 VDDA VBP VBC SWPM2 SWNM2 OUTP OUTN unit_cell
XUR14C14 VDDA VBP VBC SWPM0 SWNM0 OUTP OUTN unit_cell
XUR14C15 VDDA VBP VBC SWPL1 SWNL1 OUTP OUTN unit_cell
XUR14C16 VDDA VBP VBC SWPM6 SWNM6 OUTP OUTN unit_cell
XUR14C17 VDDA unit_dummy

* row 15
XUR15C00 VDDA unit_dummy
XUR15C01 VDDA VBP VBC SWPM5 SWNM5 OUTP OUTN unit_cell
XUR15C02 VDDA VBP VBC SWPM14 SWNM14 OUTP OUTN unit_cell
XUR15C03 VDDA VBP VBC SWPM3 SWNM3 OUTP OUTN unit_cell
XUR15C04 VDDA VBP VBC SWPM11 SWNM11 OUTP OUTN unit_cell
XUR15C05 VDDA VBP VBC SWPM5 SWNM5 OUTP OUTN unit_cell
XUR15C06 VDDA VBP VBC SWPM14 SWNM14 OUTP OUTN unit_cell
XUR15C07 VDDA VBP VBC SWPM3 SWNM3 OUTP OUTN unit_cell
XUR15C08 VDDA VBP VBC SWPM11 SWNM11 OUTP OUTN unit_cell
XUR15C09 VDDA VBP VBC SWPM5 SWNM5 OUTP OUTN unit_cell
XUR15C10 VDDA VBP VBC SWPM14 SWNM14 OUTP OUTN unit_cell
XUR15C11 VDDA VBP VBC SWPM3 SWNM3 OUTP OUTN unit_cell
XUR15C12 VDDA VBP VBC SWPM11 SWNM11 OUTP OUTN unit_cell
XUR15C13 VDDA VBP VBC SWPM5 SWNM5 OUTP OUTN unit_cell
XUR15C14 VDDA VBP VBC SWPM14 SWNM14 OUTP OUTN unit_cell
XUR15C15 VDDA VBP VBC SWPM3 SWNM3 OUTP OUTN unit_cell
XUR15C16 VDDA VBP VBC SWPM11 SWNM11 OUTP OUTN unit_cell
XUR15C17 VDDA unit_dummy

* row 16
XUR16C00 VDDA unit_dummy
XUR16C01 VDDA VBP VBC SWPM7 SWNM7 OUTP OUTN unit_cell
XUR16C02 VDDA VBP VBC SWPM9 SWNM9 OUTP OUTN unit_cell
XUR16C03 VDDA VBP VBC SWPM12 SWNM12 OUTP OUTN unit_cell
XUR16C04 VDDA VBP VBC SWPM1 SWNM1 OUTP OUTN unit_cell
XUR16C05 VDDA VBP VBC SWPM7 SWNM7 OUTP OUTN unit_cell
XUR16C06 VDDA VBP VBC SWPM9 SWNM9 OUTP OUTN unit_cell
XUR16C07 VDDA VBP VBC SWPM12 SWNM12 OUTP OUTN unit_cell
XUR16C08 VDDA VBP VBC SWPM1 SWNM1 OUTP OUTN unit_cell
XUR16C09 VDDA VBP VBC SWPM7 SWNM7 OUTP OUTN unit_cell
XUR16C10 VDDA VBP VBC SWPM9 SWNM9 OUTP OUTN unit_cell
XUR16C11 VDDA VBP VBC SWPM12 SWNM12 OUTP OUTN unit_cell
XUR16C12 VDDA VBP VBC SWPM1 SWNM1 OUTP OUTN unit_cell
XUR16C13 VDDA VBP VBC SWPM7 SWNM7 OUTP OUTN unit_cell
XUR16C14 VDDA VBP VBC SWPM9 SWNM9 OUTP OUTN unit_cell
XUR16C15 VDDA VBP VBC SWPM12 SWNM12 OUTP OUTN unit_cell
XUR16C16 VDDA VBP VBC SWPM1 SWNM1 OUTP OUTN unit_cell
XUR16C17 VDDA unit_dummy

* row 17 (ring)
XUR17C00 VDDA unit_dummy
XUR17C01 VDDA unit_dummy
XUR17C02 VDDA unit_dummy
XUR17C03 VDDA unit_dummy
XUR17C04 VDDA unit_dummy
XUR17C05 VDDA unit_dummy
XUR17C06 VDDA unit_dummy
XUR17C07 VDDA unit_dummy
XUR17C08 VDDA unit_dummy
XUR17C09 VDDA unit_dummy
XUR17C10 VDDA unit_dummy
XUR17C11 VDDA unit_dummy
XUR17C12 VDDA unit_dummy
XUR17C13 VDDA unit_dummy
XUR17C14 VDDA unit_dummy
XUR17C15 VDDA unit_dummy
XUR17C16 VDDA unit_dummy
XUR17C17 VDDA unit_dummy

.ends current_array
