* daptrim analog part below the logic
.include bias_core.spice
.include voff_buffer.spice
.include current_array.spice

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

* MSB lines: input buffer, shifter, driver
XIBM00 VDDD VSSA THM0 THM0BUF input_buffer
XLSM00 VDDD VDDA VSSA THM0BUF DM0 DBM0 level_shifter
XDRM00 VDDA VSSA VOFF CKA RSTA DM0 DBM0 SWPM0 SWNM0 switch_driver
XIBM01 VDDD VSSA THM1 THM1BUF input_buffer
XLSM01 VDDD VDDA VSSA THM1BUF DM1 DBM1 level_shifter
XDRM01 VDDA VSSA VOFF CKA RSTA DM1 DBM1 SWPM1 SWNM1 switch_driver
XIBM02 VDDD VSSA THM2 THM2BUF input_buffer
XLSM02 VDDD VDDA VSSA THM2BUF DM2 DBM2 level_shifter
XDRM02 VDDA VSSA VOFF CKA RSTA DM2 DBM2 SWPM2 SWNM2 switch_driver
XIBM03 VDDD VSSA THM3 THM3BUF input_buffer
XLSM03 VDDD VDDA VSSA THM3BUF DM3 DBM3 level_shifter
XDRM03 VDDA VSSA VOFF CKA RSTA DM3 DBM3 SWPM3 SWNM3 switch_driver
XIBM04 VDDD VSSA THM4 THM4BUF input_buffer
XLSM04 VDDD VDDA VSSA THM4BUF DM4 DBM4 level_shifter
XDRM04 VDDA VSSA VOFF CKA RSTA DM4 DBM4 SWPM4 SWNM4 switch_driver
XIBM05 VDDD VSSA THM5 THM5BUF input_buffer
XLSM05 VDDD VDDA VSSA THM5BUF DM5 DBM5 level_shifter
XDRM05 VDDA VSSA VOFF CKA RSTA DM5 DBM5 SWPM5 SWNM5 switch_driver
XIBM06 VDDD VSSA THM6 THM6BUF input_buffer
XLSM06 VDDD VDDA VSSA THM6BUF DM6 DBM6 level_shifter
XDRM06 VDDA VSSA VOFF CKA RSTA DM6 DBM6 SWPM6 SWNM6 switch_driver
XIBM07 VDDD VSSA THM7 THM7BUF input_buffer
XLSM07 VDDD VDDA VSSA THM7BUF DM7 DBM7 level_shifter
XDRM07 VDDA VSSA VOFF CKA RSTA DM7 DBM7 SWPM7 SWNM7 switch_driver
XIBM08 VDDD VSSA THM8 THM8BUF input_buffer
XLSM08 VDDD VDDA VSSA THM8BUF DM8 DBM8 level_shifter
XDRM08 VDDA VSSA VOFF CKA RSTA DM8 DBM8 SWPM8 SWNM8 switch_driver
XIBM09 VDDD VSSA THM9 THM9BUF input_buffer
XLSM09 VDDD VDDA VSSA THM9BUF DM9 DBM9 level_shifter
XDRM09 VDDA VSSA VOFF CKA RSTA DM9 DBM9 SWPM9 SWNM9 switch_driver
XIBM10 VDDD VSSA THM10 THM10BUF input_buffer
XLSM10 VDDD VDDA VSSA THM10BUF DM10 DBM10 level_shifter
XDRM10 VDDA VSSA VOFF CKA RSTA DM10 DBM10 SWPM10 SWNM10 switch_driver
XIBM11 VDDD VSSA THM11 THM11BUF input_buffer
XLSM11 VDDD VDDA VSSA THM11BUF DM11 DBM11 level_shifter
XDRM11 VDDA VSSA VOFF CKA RSTA DM11 DBM11 SWPM11 SWNM11 switch_driver
XIBM12 VDDD VSSA THM12 THM12BUF input_buffer
XLSM12 VDDD VDDA VSSA THM12BUF DM12 DBM12 level_shifter
XDRM12 VDDA VSSA VOFF CKA RSTA DM12 DBM12 SWPM12 SWNM12 switch_driver
XIBM13 VDDD VSSA THM13 THM13BUF input_buffer
XLSM13 VDDD VDDA VSSA THM13BUF DM13 DBM13 level_shifter
XDRM13 VDDA VSSA VOFF CKA RSTA DM13 DBM13 SWPM13 SWNM13 switch_driver
XIBM14 VDDD VSSA THM14 THM14BUF input_buffer
XLSM14 VDDD VDDA VSSA THM14BUF DM14 DBM14 level_shifter
XDRM14 VDDA VSSA VOFF CKA RSTA DM14 DBM14 SWPM14 SWNM14 switch_driver

* LSB lines: input buffer, shifter, driver
XIBL00 VDDD VSSA THL0 THL0BUF input_buffer
XLSL00 VDDD VDDA VSSA THL0BUF DL0 DBL0 level_shifter
XDRL00 VDDA VSSA VOFF CKA RSTA DL0 DBL0 SWPL0 SWNL0 switch_driver
XIBL01 VDDD VSSA THL1 THL1BUF input_buffer
XLSL01 VDDD VDDA VSSA THL1BUF DL1 DBL1 level_shifter
XDRL01 VDDA VSSA VOFF CKA RSTA DL1 DBL1 SWPL1 SWNL1 switch_driver
XIBL02 VDDD VSSA THL2 THL2BUF input_buffer
XLSL02 VDDD VDDA VSSA THL2BUF DL2 DBL2 level_shifter
XDRL02 VDDA VSSA VOFF CKA RSTA DL2 DBL2 SWPL2 SWNL2 switch_driver
XIBL03 VDDD VSSA THL3 THL3BUF input_buffer
XLSL03 VDDD VDDA VSSA THL3BUF DL3 DBL3 level_shifter
XDRL03 VDDA VSSA VOFF CKA RSTA DL3 DBL3 SWPL3 SWNL3 switch_driver
XIBL04 VDDD VSSA THL4 THL4BUF input_buffer
XLSL04 VDDD VDDA VSSA THL4BUF DL4 DBL4 level_shifter
XDRL04 VDDA VSSA VOFF CKA RSTA DL4 DBL4 SWPL4 SWNL4 switch_driver
XIBL05 VDDD VSSA THL5 THL5BUF input_buffer
XLSL05 VDDD VDDA VSSA THL5BUF DL5 DBL5 level_shifter
XDRL05 VDDA VSSA VOFF CKA RSTA DL5 DBL5 SWPL5 SWNL5 switch_driver
XIBL06 VDDD VSSA THL6 THL6BUF input_buffer
XLSL06 VDDD VDDA VSSA THL6BUF DL6 DBL6 level_shifter
XDRL06 VDDA VSSA VOFF CKA RSTA DL6 DBL6 SWPL6 SWNL6 switch_driver
XIBL07 VDDD VSSA THL7 THL7BUF input_buffer
XLSL07 VDDD VDDA VSSA THL7BUF DL7 DBL7 level_shifter
XDRL07 VDDA VSSA VOFF CKA RSTA DL7 DBL7 SWPL7 SWNL7 switch_driver
XIBL08 VDDD VSSA THL8 THL8BUF input_buffer
XLSL08 VDDD VDDA VSSA THL8BUF DL8 DBL8 level_shifter
XDRL08 VDDA VSSA VOFF CKA RSTA DL8 DBL8 SWPL8 SWNL8 switch_driver
XIBL09 VDDD VSSA THL9 THL9BUF input_buffer
XLSL09 VDDD VDDA VSSA THL9BUF DL9 DBL9 level_shifter
XDRL09 VDDA VSSA VOFF CKA RSTA DL9 DBL9 SWPL9 SWNL9 switch_driver
XIBL10 VDDD VSSA THL10 THL10BUF input_buffer
XLSL10 VDDD VDDA VSSA THL10BUF DL10 DBL10 level_shifter
XDRL10 VDDA VSSA VOFF CKA RSTA DL10 DBL10 SWPL10 SWNL10 switch_driver
XIBL11 VDDD VSSA THL11 THL11BUF input_buffer
XLSL11 VDDD VDDA VSSA THL11BUF DL11 DBL11 level_shifter
XDRL11 VDDA VSSA VOFF CKA RSTA DL11 DBL11 SWPL11 SWNL11 switch_driver
XIBL12 VDDD VSSA THL12 THL12BUF input_buffer
XLSL12 VDDD VDDA VSSA THL12BUF DL12 DBL12 level_shifter
XDRL12 VDDA VSSA VOFF CKA RSTA DL12 DBL12 SWPL12 SWNL12 switch_driver
XIBL13 VDDD VSSA THL13 THL13BUF input_buffer
XLSL13 VDDD VDDA VSSA THL13BUF DL13 DBL13 level_shifter
XDRL13 VDDA VSSA VOFF CKA RSTA DL13 DBL13 SWPL13 SWNL13 switch_driver
XIBL14 VDDD VSSA THL14 THL14BUF input_buffer
XLSL14 VDDD VDDA VSSA THL14BUF DL14 DBL14 level_shifter
XDRL14 VDDA VSSA VOFF CKA RSTA DL14 DBL14 SWPL14 SWNL14 switch_driver

* output capacitors, 2 pF each
XCOUTP OUTP VSSA cap_cmim w=36.5u l=36.5u
XCOUTN OUTN VSSA cap_cmim w=36.5u l=36.5u

* current array: 15 MSB cells of 16 units and 15 LSB units in the switching order
XARRAY VDDA VSSA VBP VBC SWPM0 SWPM1 SWPM2 SWPM3 SWPM4 SWPM5 SWPM6 SWPM7 SWPM8 SWPM9 SWPM10 SWPM11 SWPM12 SWPM13 SWPM14 SWNM0 SWNM1 SWNM2 SWNM3 SWNM4 SWNM5 SWNM6 SWNM7 SWNM8 SWNM9 SWNM10 SWNM11 SWNM12 SWNM13 SWNM14
+ SWPL0 SWPL1 SWPL2 SWPL3 SWPL4 SWPL5 SWPL6 SWPL7 SWPL8 SWPL9 SWPL10 SWPL11 SWPL12 SWPL13 SWPL14 SWNL0 SWNL1 SWNL2 SWNL3 SWNL4 SWNL5 SWNL6 SWNL7 SWNL8 SWNL9 SWNL10 SWNL11 SWNL12 SWNL13 SWNL14 OUTP OUTN current_array

* The array's own lines are in its drawing. The output lines still run from the array's
* bottom edge to the terminations, the capacitors and the pins, about 150 um of wide metal.
CWOUTP OUTP VSSA 50f
CWOUTN OUTN VSSA 50f

* estimated wiring of the reset line along the driver row, as the clock spine
CWRST RSTA VSSA 150f
* estimated wiring of the bias lines from the core to the array
CWBP VBP VSSA 200f
CWBC VBC VSSA 200f

.ends dac_analog
