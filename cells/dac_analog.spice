* daptrim analog part below the logic
.include bias_core.spice
.include voff_buffer.spice
.include msb_cell.spice

.subckt dac_analog VDDA VSSA VDDD VREF ENIN TRIMIN0 TRIMIN1 TRIMIN2 TRIMIN3 TRIMIN4 CLKIN THM0 THM1 THM2 THM3 THM4 THM5 THM6 THM7 THM8 THM9 THM10 THM11 THM12 THM13 THM14 THL0 THL1 THL2 THL3 THL4 THL5 THL6 THL7 THL8 THL9 THL10 THL11 THL12 THL13 THL14 OUTP OUTN

* enable and trim: input buffers and level shifters
XIBEN VDDD VSSA ENIN ENBUF input_buffer
XLSEN VDDD VDDA VSSA ENBUF ENS ENSB level_shifter
XIBTR0 VDDD VSSA TRIMIN0 TRIM0BUF input_buffer
XLSTR0 VDDD VDDA VSSA TRIM0BUF TRIM0A TRIM0AB level_shifter
XIBTR1 VDDD VSSA TRIMIN1 TRIM1BUF input_buffer
XLSTR1 VDDD VDDA VSSA TRIM1BUF TRIM1A TRIM1AB level_shifter
XIBTR2 VDDD VSSA TRIMIN2 TRIM2BUF input_buffer
XLSTR2 VDDD VDDA VSSA TRIM2BUF TRIM2A TRIM2AB level_shifter
XIBTR3 VDDD VSSA TRIMIN3 TRIM3BUF input_buffer
XLSTR3 VDDD VDDA VSSA TRIM3BUF TRIM3A TRIM3AB level_shifter
XIBTR4 VDDD VSSA TRIMIN4 TRIM4BUF input_buffer
XLSTR4 VDDD VDDA VSSA TRIM4BUF TRIM4A TRIM4AB level_shifter

* power-on reset: the bias enable, and the drivers' reset
XPOR VDDA VSSA VDDD ENS ENA RSTA power_on_reset

* bias core with terminations
XBIAS VDDA VSSA VREF ENA TRIM4A TRIM3A TRIM2A TRIM1A TRIM0A DRIVE DRIVE VBP VBC OUTP OUTN bias_core

* drivers' off level
XVOFF VDDA VSSA VBP ENA VOFF voff_buffer

* clock path
XIBCK VDDD VSSA CLKIN CLKBUF input_buffer
XLSCK VDDD VDDA VSSA CLKBUF CKL CKLB level_shifter
XCKBUF VDDA VSSA CKL ENA CKA clock_buffer

* MSB lines: input buffer, shifter, driver, cell
XIBM00 VDDD VSSA THM0 THM0BUF input_buffer
XLSM00 VDDD VDDA VSSA THM0BUF DM0 DBM0 level_shifter
XDRM00 VDDA VSSA VOFF CKA RSTA DM0 DBM0 SWPM0 SWNM0 switch_driver
XCM00 VDDA VBP VBC SWPM0 SWNM0 OUTP OUTN msb_cell
XIBM01 VDDD VSSA THM1 THM1BUF input_buffer
XLSM01 VDDD VDDA VSSA THM1BUF DM1 DBM1 level_shifter
XDRM01 VDDA VSSA VOFF CKA RSTA DM1 DBM1 SWPM1 SWNM1 switch_driver
XCM01 VDDA VBP VBC SWPM1 SWNM1 OUTP OUTN msb_cell
XIBM02 VDDD VSSA THM2 THM2BUF input_buffer
XLSM02 VDDD VDDA VSSA THM2BUF DM2 DBM2 level_shifter
XDRM02 VDDA VSSA VOFF CKA RSTA DM2 DBM2 SWPM2 SWNM2 switch_driver
XCM02 VDDA VBP VBC SWPM2 SWNM2 OUTP OUTN msb_cell
XIBM03 VDDD VSSA THM3 THM3BUF input_buffer
XLSM03 VDDD VDDA VSSA THM3BUF DM3 DBM3 level_shifter
XDRM03 VDDA VSSA VOFF CKA RSTA DM3 DBM3 SWPM3 SWNM3 switch_driver
XCM03 VDDA VBP VBC SWPM3 SWNM3 OUTP OUTN msb_cell
XIBM04 VDDD VSSA THM4 THM4BUF input_buffer
XLSM04 VDDD VDDA VSSA THM4BUF DM4 DBM4 level_shifter
XDRM04 VDDA VSSA VOFF CKA RSTA DM4 DBM4 SWPM4 SWNM4 switch_driver
XCM04 VDDA VBP VBC SWPM4 SWNM4 OUTP OUTN msb_cell
XIBM05 VDDD VSSA THM5 THM5BUF input_buffer
XLSM05 VDDD VDDA VSSA THM5BUF DM5 DBM5 level_shifter
XDRM05 VDDA VSSA VOFF CKA RSTA DM5 DBM5 SWPM5 SWNM5 switch_driver
XCM05 VDDA VBP VBC SWPM5 SWNM5 OUTP OUTN msb_cell
XIBM06 VDDD VSSA THM6 THM6BUF input_buffer
XLSM06 VDDD VDDA VSSA THM6BUF DM6 DBM6 level_shifter
XDRM06 VDDA VSSA VOFF CKA RSTA DM6 DBM6 SWPM6 SWNM6 switch_driver
XCM06 VDDA VBP VBC SWPM6 SWNM6 OUTP OUTN msb_cell
XIBM07 VDDD VSSA THM7 THM7BUF input_buffer
XLSM07 VDDD VDDA VSSA THM7BUF DM7 DBM7 level_shifter
XDRM07 VDDA VSSA VOFF CKA RSTA DM7 DBM7 SWPM7 SWNM7 switch_driver
XCM07 VDDA VBP VBC SWPM7 SWNM7 OUTP OUTN msb_cell
XIBM08 VDDD VSSA THM8 THM8BUF input_buffer
XLSM08 VDDD VDDA VSSA THM8BUF DM8 DBM8 level_shifter
XDRM08 VDDA VSSA VOFF CKA RSTA DM8 DBM8 SWPM8 SWNM8 switch_driver
XCM08 VDDA VBP VBC SWPM8 SWNM8 OUTP OUTN msb_cell
XIBM09 VDDD VSSA THM9 THM9BUF input_buffer
XLSM09 VDDD VDDA VSSA THM9BUF DM9 DBM9 level_shifter
XDRM09 VDDA VSSA VOFF CKA RSTA DM9 DBM9 SWPM9 SWNM9 switch_driver
XCM09 VDDA VBP VBC SWPM9 SWNM9 OUTP OUTN msb_cell
XIBM10 VDDD VSSA THM10 THM10BUF input_buffer
XLSM10 VDDD VDDA VSSA THM10BUF DM10 DBM10 level_shifter
XDRM10 VDDA VSSA VOFF CKA RSTA DM10 DBM10 SWPM10 SWNM10 switch_driver
XCM10 VDDA VBP VBC SWPM10 SWNM10 OUTP OUTN msb_cell
XIBM11 VDDD VSSA THM11 THM11BUF input_buffer
XLSM11 VDDD VDDA VSSA THM11BUF DM11 DBM11 level_shifter
XDRM11 VDDA VSSA VOFF CKA RSTA DM11 DBM11 SWPM11 SWNM11 switch_driver
XCM11 VDDA VBP VBC SWPM11 SWNM11 OUTP OUTN msb_cell
XIBM12 VDDD VSSA THM12 THM12BUF input_buffer
XLSM12 VDDD VDDA VSSA THM12BUF DM12 DBM12 level_shifter
XDRM12 VDDA VSSA VOFF CKA RSTA DM12 DBM12 SWPM12 SWNM12 switch_driver
XCM12 VDDA VBP VBC SWPM12 SWNM12 OUTP OUTN msb_cell
XIBM13 VDDD VSSA THM13 THM13BUF input_buffer
XLSM13 VDDD VDDA VSSA THM13BUF DM13 DBM13 level_shifter
XDRM13 VDDA VSSA VOFF CKA RSTA DM13 DBM13 SWPM13 SWNM13 switch_driver
XCM13 VDDA VBP VBC SWPM13 SWNM13 OUTP OUTN msb_cell
XIBM14 VDDD VSSA THM14 THM14BUF input_buffer
XLSM14 VDDD VDDA VSSA THM14BUF DM14 DBM14 level_shifter
XDRM14 VDDA VSSA VOFF CKA RSTA DM14 DBM14 SWPM14 SWNM14 switch_driver
XCM14 VDDA VBP VBC SWPM14 SWNM14 OUTP OUTN msb_cell

* LSB lines: input buffer, shifter, driver, cell
XIBL00 VDDD VSSA THL0 THL0BUF input_buffer
XLSL00 VDDD VDDA VSSA THL0BUF DL0 DBL0 level_shifter
XDRL00 VDDA VSSA VOFF CKA RSTA DL0 DBL0 SWPL0 SWNL0 switch_driver
XCL00 VDDA VBP VBC SWPL0 SWNL0 OUTP OUTN unit_cell
XIBL01 VDDD VSSA THL1 THL1BUF input_buffer
XLSL01 VDDD VDDA VSSA THL1BUF DL1 DBL1 level_shifter
XDRL01 VDDA VSSA VOFF CKA RSTA DL1 DBL1 SWPL1 SWNL1 switch_driver
XCL01 VDDA VBP VBC SWPL1 SWNL1 OUTP OUTN unit_cell
XIBL02 VDDD VSSA THL2 THL2BUF input_buffer
XLSL02 VDDD VDDA VSSA THL2BUF DL2 DBL2 level_shifter
XDRL02 VDDA VSSA VOFF CKA RSTA DL2 DBL2 SWPL2 SWNL2 switch_driver
XCL02 VDDA VBP VBC SWPL2 SWNL2 OUTP OUTN unit_cell
XIBL03 VDDD VSSA THL3 THL3BUF input_buffer
XLSL03 VDDD VDDA VSSA THL3BUF DL3 DBL3 level_shifter
XDRL03 VDDA VSSA VOFF CKA RSTA DL3 DBL3 SWPL3 SWNL3 switch_driver
XCL03 VDDA VBP VBC SWPL3 SWNL3 OUTP OUTN unit_cell
XIBL04 VDDD VSSA THL4 THL4BUF input_buffer
XLSL04 VDDD VDDA VSSA THL4BUF DL4 DBL4 level_shifter
XDRL04 VDDA VSSA VOFF CKA RSTA DL4 DBL4 SWPL4 SWNL4 switch_driver
XCL04 VDDA VBP VBC SWPL4 SWNL4 OUTP OUTN unit_cell
XIBL05 VDDD VSSA THL5 THL5BUF input_buffer
XLSL05 VDDD VDDA VSSA THL5BUF DL5 DBL5 level_shifter
XDRL05 VDDA VSSA VOFF CKA RSTA DL5 DBL5 SWPL5 SWNL5 switch_driver
XCL05 VDDA VBP VBC SWPL5 SWNL5 OUTP OUTN unit_cell
XIBL06 VDDD VSSA THL6 THL6BUF input_buffer
XLSL06 VDDD VDDA VSSA THL6BUF DL6 DBL6 level_shifter
XDRL06 VDDA VSSA VOFF CKA RSTA DL6 DBL6 SWPL6 SWNL6 switch_driver
XCL06 VDDA VBP VBC SWPL6 SWNL6 OUTP OUTN unit_cell
XIBL07 VDDD VSSA THL7 THL7BUF input_buffer
XLSL07 VDDD VDDA VSSA THL7BUF DL7 DBL7 level_shifter
XDRL07 VDDA VSSA VOFF CKA RSTA DL7 DBL7 SWPL7 SWNL7 switch_driver
XCL07 VDDA VBP VBC SWPL7 SWNL7 OUTP OUTN unit_cell
XIBL08 VDDD VSSA THL8 THL8BUF input_buffer
XLSL08 VDDD VDDA VSSA THL8BUF DL8 DBL8 level_shifter
XDRL08 VDDA VSSA VOFF CKA RSTA DL8 DBL8 SWPL8 SWNL8 switch_driver
XCL08 VDDA VBP VBC SWPL8 SWNL8 OUTP OUTN unit_cell
XIBL09 VDDD VSSA THL9 THL9BUF input_buffer
XLSL09 VDDD VDDA VSSA THL9BUF DL9 DBL9 level_shifter
XDRL09 VDDA VSSA VOFF CKA RSTA DL9 DBL9 SWPL9 SWNL9 switch_driver
XCL09 VDDA VBP VBC SWPL9 SWNL9 OUTP OUTN unit_cell
XIBL10 VDDD VSSA THL10 THL10BUF input_buffer
XLSL10 VDDD VDDA VSSA THL10BUF DL10 DBL10 level_shifter
XDRL10 VDDA VSSA VOFF CKA RSTA DL10 DBL10 SWPL10 SWNL10 switch_driver
XCL10 VDDA VBP VBC SWPL10 SWNL10 OUTP OUTN unit_cell
XIBL11 VDDD VSSA THL11 THL11BUF input_buffer
XLSL11 VDDD VDDA VSSA THL11BUF DL11 DBL11 level_shifter
XDRL11 VDDA VSSA VOFF CKA RSTA DL11 DBL11 SWPL11 SWNL11 switch_driver
XCL11 VDDA VBP VBC SWPL11 SWNL11 OUTP OUTN unit_cell
XIBL12 VDDD VSSA THL12 THL12BUF input_buffer
XLSL12 VDDD VDDA VSSA THL12BUF DL12 DBL12 level_shifter
XDRL12 VDDA VSSA VOFF CKA RSTA DL12 DBL12 SWPL12 SWNL12 switch_driver
XCL12 VDDA VBP VBC SWPL12 SWNL12 OUTP OUTN unit_cell
XIBL13 VDDD VSSA THL13 THL13BUF input_buffer
XLSL13 VDDD VDDA VSSA THL13BUF DL13 DBL13 level_shifter
XDRL13 VDDA VSSA VOFF CKA RSTA DL13 DBL13 SWPL13 SWNL13 switch_driver
XCL13 VDDA VBP VBC SWPL13 SWNL13 OUTP OUTN unit_cell
XIBL14 VDDD VSSA THL14 THL14BUF input_buffer
XLSL14 VDDD VDDA VSSA THL14BUF DL14 DBL14 level_shifter
XDRL14 VDDA VSSA VOFF CKA RSTA DL14 DBL14 SWPL14 SWNL14 switch_driver
XCL14 VDDA VBP VBC SWPL14 SWNL14 OUTP OUTN unit_cell

* output capacitors, 2 pF each
XCOUTP OUTP VSSA cap_cmim w=36.5u l=36.5u
XCOUTN OUTN VSSA cap_cmim w=36.5u l=36.5u

* estimated output line wiring: each line runs over every column of the planned array,
* whose cells spread every MSB cell over the whole grid (0.45 to 0.85 pF routed)
CWOUTP OUTP VSSA 700f
CWOUTN OUTN VSSA 700f

* estimated gate line wiring, driver to switches: an MSB line reaches its sixteen units in four
* rows of the planned array and a riser, about 1.3 mm; an LSB line reaches one unit
CWPM00 SWPM0 VSSA 300f
CWNM00 SWNM0 VSSA 300f
CWPM01 SWPM1 VSSA 300f
CWNM01 SWNM1 VSSA 300f
CWPM02 SWPM2 VSSA 300f
CWNM02 SWNM2 VSSA 300f
CWPM03 SWPM3 VSSA 300f
CWNM03 SWNM3 VSSA 300f
CWPM04 SWPM4 VSSA 300f
CWNM04 SWNM4 VSSA 300f
CWPM05 SWPM5 VSSA 300f
CWNM05 SWNM5 VSSA 300f
CWPM06 SWPM6 VSSA 300f
CWNM06 SWNM6 VSSA 300f
CWPM07 SWPM7 VSSA 300f
CWNM07 SWNM7 VSSA 300f
CWPM08 SWPM8 VSSA 300f
CWNM08 SWNM8 VSSA 300f
CWPM09 SWPM9 VSSA 300f
CWNM09 SWNM9 VSSA 300f
CWPM10 SWPM10 VSSA 300f
CWNM10 SWNM10 VSSA 300f
CWPM11 SWPM11 VSSA 300f
CWNM11 SWNM11 VSSA 300f
CWPM12 SWPM12 VSSA 300f
CWNM12 SWNM12 VSSA 300f
CWPM13 SWPM13 VSSA 300f
CWNM13 SWNM13 VSSA 300f
CWPM14 SWPM14 VSSA 300f
CWNM14 SWNM14 VSSA 300f
CWPL00 SWPL0 VSSA 30f
CWNL00 SWNL0 VSSA 30f
CWPL01 SWPL1 VSSA 30f
CWNL01 SWNL1 VSSA 30f
CWPL02 SWPL2 VSSA 30f
CWNL02 SWNL2 VSSA 30f
CWPL03 SWPL3 VSSA 30f
CWNL03 SWNL3 VSSA 30f
CWPL04 SWPL4 VSSA 30f
CWNL04 SWNL4 VSSA 30f
CWPL05 SWPL5 VSSA 30f
CWNL05 SWNL5 VSSA 30f
CWPL06 SWPL6 VSSA 30f
CWNL06 SWNL6 VSSA 30f
CWPL07 SWPL7 VSSA 30f
CWNL07 SWNL7 VSSA 30f
CWPL08 SWPL8 VSSA 30f
CWNL08 SWNL8 VSSA 30f
CWPL09 SWPL9 VSSA 30f
CWNL09 SWNL9 VSSA 30f
CWPL10 SWPL10 VSSA 30f
CWNL10 SWNL10 VSSA 30f
CWPL11 SWPL11 VSSA 30f
CWNL11 SWNL11 VSSA 30f
CWPL12 SWPL12 VSSA 30f
CWNL12 SWNL12 VSSA 30f
CWPL13 SWPL13 VSSA 30f
CWNL13 SWNL13 VSSA 30f
CWPL14 SWPL14 VSSA 30f
CWNL14 SWNL14 VSSA 30f
* estimated wiring of the reset line along the driver row, as the clock spine
CWRST RSTA VSSA 150f
* estimated wiring of the bias lines from the core to the array
CWBP VBP VSSA 200f
CWBC VBC VSSA 200f

.ends dac_analog
