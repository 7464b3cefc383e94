switch driver, clock path and switch gates, 30 drivers on one clock spine, fed by the bias core

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/msb_cell.spice
.include $ROOT/cells/voff_buffer.spice
.option method=gear klu reltol=1e-4

* supplies through 0.2 ohm, split so each block's power can be read
VDDA vdda_src 0 {vdd}
RDDA vdda_src vdda 0.2
VDDAC vdda_clock_src 0 {vdd}
RDDAC vdda_clock_src vdda_clock 0.2
VDDAK vdda_clock_ls_src 0 {vdd}
RDDAK vdda_clock_ls_src vdda_clock_ls 0.2
VDDAL vdda_data_ls_src 0 {vdd}
RDDAL vdda_data_ls_src vdda_data_ls 0.2
VDDAM vdda_msb_src 0 {vdd}
RDDAM vdda_msb_src vdda_msb 0.2
VDDAS vdda_lsb_src 0 {vdd}
RDDAS vdda_lsb_src vdda_lsb 0.2
VDDAR vdda_reset_src 0 {vdd}
RDDAR vdda_reset_src vdda_reset 0.2
VDDD vddd_src 0 {vddd}
RDDD vddd_src vddd 0.2

* reference through 1 kohm
VREF vref_src 0 1.2
RREF vref_src vref 1k

* clock pin, 100 MHz, falling edges at 7, 17, 27 and 37 ns
VCLK clk_in 0 pwl(0 0 2n 0 2.1n {vddd} 7n {vddd} 7.1n 0 12n 0 12.1n {vddd} 17n {vddd} 17.1n 0
+ 22n 0 22.1n {vddd} 27n {vddd} 27.1n 0 32n 0 32.1n {vddd} 37n {vddd} 37.1n 0)
XBUFCLK clk_pin clk_in vddd 0 sg13g2_buf_2

* EN pin high, its input buffer, shifter and the power-on reset, released as in the analog part
XBUFEN en_pin vddd vddd 0 sg13g2_buf_2
XIBEN vddd 0 en_pin en_buf input_buffer
XLSEN vddd vdda_reset 0 en_buf ens ens_b level_shifter
XPOR vdda_reset 0 vddd ens ena rsta power_on_reset
* reset line wiring along the row, as in the analog part
CWRST rsta 0 150f

* trim pins at the default code 10000, through their input buffers and shifters
VTR0 trim0_in 0 0
XBUFTR0 trim0_pin trim0_in vddd 0 sg13g2_buf_2
XIBTR0 vddd 0 trim0_pin trim0_buf input_buffer
XLSTR0 vddd vdda 0 trim0_buf trim0a trim0ab level_shifter
VTR1 trim1_in 0 0
XBUFTR1 trim1_pin trim1_in vddd 0 sg13g2_buf_2
XIBTR1 vddd 0 trim1_pin trim1_buf input_buffer
XLSTR1 vddd vdda 0 trim1_buf trim1a trim1ab level_shifter
VTR2 trim2_in 0 0
XBUFTR2 trim2_pin trim2_in vddd 0 sg13g2_buf_2
XIBTR2 vddd 0 trim2_pin trim2_buf input_buffer
XLSTR2 vddd vdda 0 trim2_buf trim2a trim2ab level_shifter
VTR3 trim3_in 0 0
XBUFTR3 trim3_pin trim3_in vddd 0 sg13g2_buf_2
XIBTR3 vddd 0 trim3_pin trim3_buf input_buffer
XLSTR3 vddd vdda 0 trim3_buf trim3a trim3ab level_shifter
VTR4 trim4_in 0 {vddd}
XBUFTR4 trim4_pin trim4_in vddd 0 sg13g2_buf_2
XIBTR4 vddd 0 trim4_pin trim4_buf input_buffer
XLSTR4 vddd vdda 0 trim4_buf trim4a trim4ab level_shifter

* bias core with the terminations, its op-amp output on the follower gate as in the analog part
XBIAS vdda 0 vref ena trim4a trim3a trim2a trim1a trim0a drive drive vbp vbc outp outn bias_core
* bias line wiring from the core to the array
CWBP vbp 0 200f
CWBC vbc 0 200f

* drivers' off level, from its own buffer on VBP
XVOFF vdda 0 vbp ena voff voff_buffer

* clock path
XIBCLK vddd 0 clk_pin clk_buf input_buffer
XLSCLK vddd vdda_clock_ls 0 clk_buf clock_ls clock_ls_b level_shifter
XCKBUF vdda_clock 0 clock_ls ena cka clock_buffer

* data, launched 1 ns after each rising edge, alternating so every capture flips the outputs
VDAT data_in 0 pwl(0 0 3n 0 3.1n {vddd} 13n {vddd} 13.1n 0 23n 0 23.1n {vddd} 33n {vddd} 33.1n 0)
XBUFM data_msb_pin data_in vddd 0 sg13g2_buf_2
XIBM vddd 0 data_msb_pin data_msb_buf input_buffer
XLSM vddd vdda_data_ls 0 data_msb_buf d_msb db_msb level_shifter
XBUFL data_lsb_pin data_in vddd 0 sg13g2_buf_2
XIBL vddd 0 data_lsb_pin data_lsb_buf input_buffer
XLSL vddd vdda 0 data_lsb_buf d_lsb db_lsb level_shifter
* every other driver on its own input buffer and shifter, as in the analog part
* One shifter shared by 28 masters rose too slowly at ss_hot to write them, and they held one code.
XBUF01 data01_pin data_in vddd 0 sg13g2_buf_2
XIB01 vddd 0 data01_pin data01_buf input_buffer
XLS01 vddd vdda 0 data01_buf d01 db01 level_shifter
XBUF02 data02_pin data_in vddd 0 sg13g2_buf_2
XIB02 vddd 0 data02_pin data02_buf input_buffer
XLS02 vddd vdda 0 data02_buf d02 db02 level_shifter
XBUF03 data03_pin data_in vddd 0 sg13g2_buf_2
XIB03 vddd 0 data03_pin data03_buf input_buffer
XLS03 vddd vdda 0 data03_buf d03 db03 level_shifter
XBUF04 data04_pin data_in vddd 0 sg13g2_buf_2
XIB04 vddd 0 data04_pin data04_buf input_buffer
XLS04 vddd vdda 0 data04_buf d04 db04 level_shifter
XBUF05 data05_pin data_in vddd 0 sg13g2_buf_2
XIB05 vddd 0 data05_pin data05_buf input_buffer
XLS05 vddd vdda 0 data05_buf d05 db05 level_shifter
XBUF06 data06_pin data_in vddd 0 sg13g2_buf_2
XIB06 vddd 0 data06_pin data06_buf input_buffer
XLS06 vddd vdda 0 data06_buf d06 db06 level_shifter
XBUF07 data07_pin data_in vddd 0 sg13g2_buf_2
XIB07 vddd 0 data07_pin data07_buf input_buffer
XLS07 vddd vdda 0 data07_buf d07 db07 level_shifter
XBUF08 data08_pin data_in vddd 0 sg13g2_buf_2
XIB08 vddd 0 data08_pin data08_buf input_buffer
XLS08 vddd vdda 0 data08_buf d08 db08 level_shifter
XBUF09 data09_pin data_in vddd 0 sg13g2_buf_2
XIB09 vddd 0 data09_pin data09_buf input_buffer
XLS09 vddd vdda 0 data09_buf d09 db09 level_shifter
XBUF10 data10_pin data_in vddd 0 sg13g2_buf_2
XIB10 vddd 0 data10_pin data10_buf input_buffer
XLS10 vddd vdda 0 data10_buf d10 db10 level_shifter
XBUF11 data11_pin data_in vddd 0 sg13g2_buf_2
XIB11 vddd 0 data11_pin data11_buf input_buffer
XLS11 vddd vdda 0 data11_buf d11 db11 level_shifter
XBUF12 data12_pin data_in vddd 0 sg13g2_buf_2
XIB12 vddd 0 data12_pin data12_buf input_buffer
XLS12 vddd vdda 0 data12_buf d12 db12 level_shifter
XBUF13 data13_pin data_in vddd 0 sg13g2_buf_2
XIB13 vddd 0 data13_pin data13_buf input_buffer
XLS13 vddd vdda 0 data13_buf d13 db13 level_shifter
XBUF14 data14_pin data_in vddd 0 sg13g2_buf_2
XIB14 vddd 0 data14_pin data14_buf input_buffer
XLS14 vddd vdda 0 data14_buf d14 db14 level_shifter
XBUF15 data15_pin data_in vddd 0 sg13g2_buf_2
XIB15 vddd 0 data15_pin data15_buf input_buffer
XLS15 vddd vdda 0 data15_buf d15 db15 level_shifter
XBUF16 data16_pin data_in vddd 0 sg13g2_buf_2
XIB16 vddd 0 data16_pin data16_buf input_buffer
XLS16 vddd vdda 0 data16_buf d16 db16 level_shifter
XBUF17 data17_pin data_in vddd 0 sg13g2_buf_2
XIB17 vddd 0 data17_pin data17_buf input_buffer
XLS17 vddd vdda 0 data17_buf d17 db17 level_shifter
XBUF18 data18_pin data_in vddd 0 sg13g2_buf_2
XIB18 vddd 0 data18_pin data18_buf input_buffer
XLS18 vddd vdda 0 data18_buf d18 db18 level_shifter
XBUF19 data19_pin data_in vddd 0 sg13g2_buf_2
XIB19 vddd 0 data19_pin data19_buf input_buffer
XLS19 vddd vdda 0 data19_buf d19 db19 level_shifter
XBUF20 data20_pin data_in vddd 0 sg13g2_buf_2
XIB20 vddd 0 data20_pin data20_buf input_buffer
XLS20 vddd vdda 0 data20_buf d20 db20 level_shifter
XBUF21 data21_pin data_in vddd 0 sg13g2_buf_2
XIB21 vddd 0 data21_pin data21_buf input_buffer
XLS21 vddd vdda 0 data21_buf d21 db21 level_shifter
XBUF22 data22_pin data_in vddd 0 sg13g2_buf_2
XIB22 vddd 0 data22_pin data22_buf input_buffer
XLS22 vddd vdda 0 data22_buf d22 db22 level_shifter
XBUF23 data23_pin data_in vddd 0 sg13g2_buf_2
XIB23 vddd 0 data23_pin data23_buf input_buffer
XLS23 vddd vdda 0 data23_buf d23 db23 level_shifter
XBUF24 data24_pin data_in vddd 0 sg13g2_buf_2
XIB24 vddd 0 data24_pin data24_buf input_buffer
XLS24 vddd vdda 0 data24_buf d24 db24 level_shifter
XBUF25 data25_pin data_in vddd 0 sg13g2_buf_2
XIB25 vddd 0 data25_pin data25_buf input_buffer
XLS25 vddd vdda 0 data25_buf d25 db25 level_shifter
XBUF26 data26_pin data_in vddd 0 sg13g2_buf_2
XIB26 vddd 0 data26_pin data26_buf input_buffer
XLS26 vddd vdda 0 data26_buf d26 db26 level_shifter
XBUF27 data27_pin data_in vddd 0 sg13g2_buf_2
XIB27 vddd 0 data27_pin data27_buf input_buffer
XLS27 vddd vdda 0 data27_buf d27 db27 level_shifter
XBUF28 data28_pin data_in vddd 0 sg13g2_buf_2
XIB28 vddd 0 data28_pin data28_buf input_buffer
XLS28 vddd vdda 0 data28_buf d28 db28 level_shifter

* switch threshold: a 2u/0.45u switch, body on source as in the cell, at 100 nA per square
VVTS vt_source 0 1.5
XVT vt_gate vt_gate vt_source vt_source sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
IVT vt_gate 0 444n

* measured drivers, one on an MSB cell and one on an LSB unit, each line with its wiring
XDM vdda_msb 0 voff cka rsta d_msb db_msb swp_msb swn_msb switch_driver
XMSB vdda vbp vbc swp_msb swn_msb outp outn msb_cell
CWPM swp_msb 0 300f
CWNM swn_msb 0 300f
XDL vdda_lsb 0 voff cka rsta d_lsb db_lsb swp_lsb swn_lsb switch_driver
XLSB vdda vbp vbc swp_lsb swn_lsb outp outn unit_cell
CWPL swp_lsb 0 30f
CWNL swn_lsb 0 30f

* the other 28 drivers, each on one unit cell; the first 14 stand in for MSB drivers and carry
* an MSB line's 300 fF of wiring and 40 fF more for the gate charge of 15 more switches, the
* other 14 an LSB line's 30 fF
XD01 vdda 0 voff cka rsta d01 db01 swp01 swn01 switch_driver
XU01 vdda vbp vbc swp01 swn01 outp outn unit_cell
CP01 swp01 0 340f
CN01 swn01 0 340f
XD02 vdda 0 voff cka rsta d02 db02 swp02 swn02 switch_driver
XU02 vdda vbp vbc swp02 swn02 outp outn unit_cell
CP02 swp02 0 340f
CN02 swn02 0 340f
XD03 vdda 0 voff cka rsta d03 db03 swp03 swn03 switch_driver
XU03 vdda vbp vbc swp03 swn03 outp outn unit_cell
CP03 swp03 0 340f
CN03 swn03 0 340f
XD04 vdda 0 voff cka rsta d04 db04 swp04 swn04 switch_driver
XU04 vdda vbp vbc swp04 swn04 outp outn unit_cell
CP04 swp04 0 340f
CN04 swn04 0 340f
XD05 vdda 0 voff cka rsta d05 db05 swp05 swn05 switch_driver
XU05 vdda vbp vbc swp05 swn05 outp outn unit_cell
CP05 swp05 0 340f
CN05 swn05 0 340f
XD06 vdda 0 voff cka rsta d06 db06 swp06 swn06 switch_driver
XU06 vdda vbp vbc swp06 swn06 outp outn unit_cell
CP06 swp06 0 340f
CN06 swn06 0 340f
XD07 vdda 0 voff cka rsta d07 db07 swp07 swn07 switch_driver
XU07 vdda vbp vbc swp07 swn07 outp outn unit_cell
CP07 swp07 0 340f
CN07 swn07 0 340f
XD08 vdda 0 voff cka rsta d08 db08 swp08 swn08 switch_driver
XU08 vdda vbp vbc swp08 swn08 outp outn unit_cell
CP08 swp08 0 340f
CN08 swn08 0 340f
XD09 vdda 0 voff cka rsta d09 db09 swp09 swn09 switch_driver
XU09 vdda vbp vbc swp09 swn09 outp outn unit_cell
CP09 swp09 0 340f
CN09 swn09 0 340f
XD10 vdda 0 voff cka rsta d10 db10 swp10 swn10 switch_driver
XU10 vdda vbp vbc swp10 swn10 outp outn unit_cell
CP10 swp10 0 340f
CN10 swn10 0 340f
XD11 vdda 0 voff cka rsta d11 db11 swp11 swn11 switch_driver
XU11 vdda vbp vbc swp11 swn11 outp outn unit_cell
CP11 swp11 0 340f
CN11 swn11 0 340f
XD12 vdda 0 voff cka rsta d12 db12 swp12 swn12 switch_driver
XU12 vdda vbp vbc swp12 swn12 outp outn unit_cell
CP12 swp12 0 340f
CN12 swn12 0 340f
XD13 vdda 0 voff cka rsta d13 db13 swp13 swn13 switch_driver
XU13 vdda vbp vbc swp13 swn13 outp outn unit_cell
CP13 swp13 0 340f
CN13 swn13 0 340f
XD14 vdda 0 voff cka rsta d14 db14 swp14 swn14 switch_driver
XU14 vdda vbp vbc swp14 swn14 outp outn unit_cell
CP14 swp14 0 340f
CN14 swn14 0 340f
XD15 vdda 0 voff cka rsta d15 db15 swp15 swn15 switch_driver
XU15 vdda vbp vbc swp15 swn15 outp outn unit_cell
CP15 swp15 0 30f
CN15 swn15 0 30f
XD16 vdda 0 voff cka rsta d16 db16 swp16 swn16 switch_driver
XU16 vdda vbp vbc swp16 swn16 outp outn unit_cell
CP16 swp16 0 30f
CN16 swn16 0 30f
XD17 vdda 0 voff cka rsta d17 db17 swp17 swn17 switch_driver
XU17 vdda vbp vbc swp17 swn17 outp outn unit_cell
CP17 swp17 0 30f
CN17 swn17 0 30f
XD18 vdda 0 voff cka rsta d18 db18 swp18 swn18 switch_driver
XU18 vdda vbp vbc swp18 swn18 outp outn unit_cell
CP18 swp18 0 30f
CN18 swn18 0 30f
XD19 vdda 0 voff cka rsta d19 db19 swp19 swn19 switch_driver
XU19 vdda vbp vbc swp19 swn19 outp outn unit_cell
CP19 swp19 0 30f
CN19 swn19 0 30f
XD20 vdda 0 voff cka rsta d20 db20 swp20 swn20 switch_driver
XU20 vdda vbp vbc swp20 swn20 outp outn unit_cell
CP20 swp20 0 30f
CN20 swn20 0 30f
XD21 vdda 0 voff cka rsta d21 db21 swp21 swn21 switch_driver
XU21 vdda vbp vbc swp21 swn21 outp outn unit_cell
CP21 swp21 0 30f
CN21 swn21 0 30f
XD22 vdda 0 voff cka rsta d22 db22 swp22 swn22 switch_driver
XU22 vdda vbp vbc swp22 swn22 outp outn unit_cell
CP22 swp22 0 30f
CN22 swn22 0 30f
XD23 vdda 0 voff cka rsta d23 db23 swp23 swn23 switch_driver
XU23 vdda vbp vbc swp23 swn23 outp outn unit_cell
CP23 swp23 0 30f
CN23 swn23 0 30f
XD24 vdda 0 voff cka rsta d24 db24 swp24 swn24 switch_driver
XU24 vdda vbp vbc swp24 swn24 outp outn unit_cell
CP24 swp24 0 30f
CN24 swn24 0 30f
XD25 vdda 0 voff cka rsta d25 db25 swp25 swn25 switch_driver
XU25 vdda vbp vbc swp25 swn25 outp outn unit_cell
CP25 swp25 0 30f
CN25 swn25 0 30f
XD26 vdda 0 voff cka rsta d26 db26 swp26 swn26 switch_driver
XU26 vdda vbp vbc swp26 swn26 outp outn unit_cell
CP26 swp26 0 30f
CN26 swn26 0 30f
XD27 vdda 0 voff cka rsta d27 db27 swp27 swn27 switch_driver
XU27 vdda vbp vbc swp27 swn27 outp outn unit_cell
CP27 swp27 0 30f
CN27 swn27 0 30f
XD28 vdda 0 voff cka rsta d28 db28 swp28 swn28 switch_driver
XU28 vdda vbp vbc swp28 swn28 outp outn unit_cell
CP28 swp28 0 30f
CN28 swn28 0 30f

* one driver holding its state on an LSB line, for the clock-only power of a driver
VDDAI vdda_idle_src 0 {vdd}
RDDAI vdda_idle_src vdda_idle 0.2
XDI vdda_idle 0 voff cka rsta vdda_idle 0 swp_idle swn_idle switch_driver
XUI vdda vbp vbc swp_idle swn_idle outp outn unit_cell
CPI swp_idle 0 30f
CNI swn_idle 0 30f

* the rest of the array, 104 units held on OUTP and 105 on OUTN, so that each output
* swings about its mid level as the 45 switched units flip
* Their off gates sit at VDDA rather than on VOFF: in a full-scale step every off gate moves,
* so no held line may add its capacitance to the VOFF rail.
XA001 vdda vbp vbc 0 vdda outp outn unit_cell
XA002 vdda vbp vbc 0 vdda outp outn unit_cell
XA003 vdda vbp vbc 0 vdda outp outn unit_cell
XA004 vdda vbp vbc 0 vdda outp outn unit_cell
XA005 vdda vbp vbc 0 vdda outp outn unit_cell
XA006 vdda vbp vbc 0 vdda outp outn unit_cell
XA007 vdda vbp vbc 0 vdda outp outn unit_cell
XA008 vdda vbp vbc 0 vdda outp outn unit_cell
XA009 vdda vbp vbc 0 vdda outp outn unit_cell
XA010 vdda vbp vbc 0 vdda outp outn unit_cell
XA011 vdda vbp vbc 0 vdda outp outn unit_cell
XA012 vdda vbp vbc 0 vdda outp outn unit_cell
XA013 vdda vbp vbc 0 vdda outp outn unit_cell
XA014 vdda vbp vbc 0 vdda outp outn unit_cell
XA015 vdda vbp vbc 0 vdda outp outn unit_cell
XA016 vdda vbp vbc 0 vdda outp outn unit_cell
XA017 vdda vbp vbc 0 vdda outp outn unit_cell
XA018 vdda vbp vbc 0 vdda outp outn unit_cell
XA019 vdda vbp vbc 0 vdda outp outn unit_cell
XA020 vdda vbp vbc 0 vdda outp outn unit_cell
XA021 vdda vbp vbc 0 vdda outp outn unit_cell
XA022 vdda vbp vbc 0 vdda outp outn unit_cell
XA023 vdda vbp vbc 0 vdda outp outn unit_cell
XA024 vdda vbp vbc 0 vdda outp outn unit_cell
XA025 vdda vbp vbc 0 vdda outp outn unit_cell
XA026 vdda vbp vbc 0 vdda outp outn unit_cell
XA027 vdda vbp vbc 0 vdda outp outn unit_cell
XA028 vdda vbp vbc 0 vdda outp outn unit_cell
XA029 vdda vbp vbc 0 vdda outp outn unit_cell
XA030 vdda vbp vbc 0 vdda outp outn unit_cell
XA031 vdda vbp vbc 0 vdda outp outn unit_cell
XA032 vdda vbp vbc 0 vdda outp outn unit_cell
XA033 vdda vbp vbc 0 vdda outp outn unit_cell
XA034 vdda vbp vbc 0 vdda outp outn unit_cell
XA035 vdda vbp vbc 0 vdda outp outn unit_cell
XA036 vdda vbp vbc 0 vdda outp outn unit_cell
XA037 vdda vbp vbc 0 vdda outp outn unit_cell
XA038 vdda vbp vbc 0 vdda outp outn unit_cell
XA039 vdda vbp vbc 0 vdda outp outn unit_cell
XA040 vdda vbp vbc 0 vdda outp outn unit_cell
XA041 vdda vbp vbc 0 vdda outp outn unit_cell
XA042 vdda vbp vbc 0 vdda outp outn unit_cell
XA043 vdda vbp vbc 0 vdda outp outn unit_cell
XA044 vdda vbp vbc 0 vdda outp outn unit_cell
XA045 vdda vbp vbc 0 vdda outp outn unit_cell
XA046 vdda vbp vbc 0 vdda outp outn unit_cell
XA047 vdda vbp vbc 0 vdda outp outn unit_cell
XA048 vdda vbp vbc 0 vdda outp outn unit_cell
XA049 vdda vbp vbc 0 vdda outp outn unit_cell
XA050 vdda vbp vbc 0 vdda outp outn unit_cell
XA051 vdda vbp vbc 0 vdda outp outn unit_cell
XA052 vdda vbp vbc 0 vdda outp outn unit_cell
XA053 vdda vbp vbc 0 vdda outp outn unit_cell
XA054 vdda vbp vbc 0 vdda outp outn unit_cell
XA055 vdda vbp vbc 0 vdda outp outn unit_cell
XA056 vdda vbp vbc 0 vdda outp outn unit_cell
XA057 vdda vbp vbc 0 vdda outp outn unit_cell
XA058 vdda vbp vbc 0 vdda outp outn unit_cell
XA059 vdda vbp vbc 0 vdda outp outn unit_cell
XA060 vdda vbp vbc 0 vdda outp outn unit_cell
XA061 vdda vbp vbc 0 vdda outp outn unit_cell
XA062 vdda vbp vbc 0 vdda outp outn unit_cell
XA063 vdda vbp vbc 0 vdda outp outn unit_cell
XA064 vdda vbp vbc 0 vdda outp outn unit_cell
XA065 vdda vbp vbc 0 vdda outp outn unit_cell
XA066 vdda vbp vbc 0 vdda outp outn unit_cell
XA067 vdda vbp vbc 0 vdda outp outn unit_cell
XA068 vdda vbp vbc 0 vdda outp outn unit_cell
XA069 vdda vbp vbc 0 vdda outp outn unit_cell
XA070 vdda vbp vbc 0 vdda outp outn unit_cell
XA071 vdda vbp vbc 0 vdda outp outn unit_cell
XA072 vdda vbp vbc 0 vdda outp outn unit_cell
XA073 vdda vbp vbc 0 vdda outp outn unit_cell
XA074 vdda vbp vbc 0 vdda outp outn unit_cell
XA075 vdda vbp vbc 0 vdda outp outn unit_cell
XA076 vdda vbp vbc 0 vdda outp outn unit_cell
XA077 vdda vbp vbc 0 vdda outp outn unit_cell
XA078 vdda vbp vbc 0 vdda outp outn unit_cell
XA079 vdda vbp vbc 0 vdda outp outn unit_cell
XA080 vdda vbp vbc 0 vdda outp outn unit_cell
XA081 vdda vbp vbc 0 vdda outp outn unit_cell
XA082 vdda vbp vbc 0 vdda outp outn unit_cell
XA083 vdda vbp vbc 0 vdda outp outn unit_cell
XA084 vdda vbp vbc 0 vdda outp outn unit_cell
XA085 vdda vbp vbc 0 vdda outp outn unit_cell
XA086 vdda vbp vbc 0 vdda outp outn unit_cell
XA087 vdda vbp vbc 0 vdda outp outn unit_cell
XA088 vdda vbp vbc 0 vdda outp outn unit_cell
XA089 vdda vbp vbc 0 vdda outp outn unit_cell
XA090 vdda vbp vbc 0 vdda outp outn unit_cell
XA091 vdda vbp vbc 0 vdda outp outn unit_cell
XA092 vdda vbp vbc 0 vdda outp outn unit_cell
XA093 vdda vbp vbc 0 vdda outp outn unit_cell
XA094 vdda vbp vbc 0 vdda outp outn unit_cell
XA095 vdda vbp vbc 0 vdda outp outn unit_cell
XA096 vdda vbp vbc 0 vdda outp outn unit_cell
XA097 vdda vbp vbc 0 vdda outp outn unit_cell
XA098 vdda vbp vbc 0 vdda outp outn unit_cell
XA099 vdda vbp vbc 0 vdda outp outn unit_cell
XA100 vdda vbp vbc 0 vdda outp outn unit_cell
XA101 vdda vbp vbc 0 vdda outp outn unit_cell
XA102 vdda vbp vbc 0 vdda outp outn unit_cell
XA103 vdda vbp vbc 0 vdda outp outn unit_cell
XA104 vdda vbp vbc 0 vdda outp outn unit_cell
XA105 vdda vbp vbc vdda 0 outp outn unit_cell
XA106 vdda vbp vbc vdda 0 outp outn unit_cell
XA107 vdda vbp vbc vdda 0 outp outn unit_cell
XA108 vdda vbp vbc vdda 0 outp outn unit_cell
XA109 vdda vbp vbc vdda 0 outp outn unit_cell
XA110 vdda vbp vbc vdda 0 outp outn unit_cell
XA111 vdda vbp vbc vdda 0 outp outn unit_cell
XA112 vdda vbp vbc vdda 0 outp outn unit_cell
XA113 vdda vbp vbc vdda 0 outp outn unit_cell
XA114 vdda vbp vbc vdda 0 outp outn unit_cell
XA115 vdda vbp vbc vdda 0 outp outn unit_cell
XA116 vdda vbp vbc vdda 0 outp outn unit_cell
XA117 vdda vbp vbc vdda 0 outp outn unit_cell
XA118 vdda vbp vbc vdda 0 outp outn unit_cell
XA119 vdda vbp vbc vdda 0 outp outn unit_cell
XA120 vdda vbp vbc vdda 0 outp outn unit_cell
XA121 vdda vbp vbc vdda 0 outp outn unit_cell
XA122 vdda vbp vbc vdda 0 outp outn unit_cell
XA123 vdda vbp vbc vdda 0 outp outn unit_cell
XA124 vdda vbp vbc vdda 0 outp outn unit_cell
XA125 vdda vbp vbc vdda 0 outp outn unit_cell
XA126 vdda vbp vbc vdda 0 outp outn unit_cell
XA127 vdda vbp vbc vdda 0 outp outn unit_cell
XA128 vdda vbp vbc vdda 0 outp outn unit_cell
XA129 vdda vbp vbc vdda 0 outp outn unit_cell
XA130 vdda vbp vbc vdda 0 outp outn unit_cell
XA131 vdda vbp vbc vdda 0 outp outn unit_cell
XA132 vdda vbp vbc vdda 0 outp outn unit_cell
XA133 vdda vbp vbc vdda 0 outp outn unit_cell
XA134 vdda vbp vbc vdda 0 outp outn unit_cell
XA135 vdda vbp vbc vdda 0 outp outn unit_cell
XA136 vdda vbp vbc vdda 0 outp outn unit_cell
XA137 vdda vbp vbc vdda 0 outp outn unit_cell
XA138 vdda vbp vbc vdda 0 outp outn unit_cell
XA139 vdda vbp vbc vdda 0 outp outn unit_cell
XA140 vdda vbp vbc vdda 0 outp outn unit_cell
XA141 vdda vbp vbc vdda 0 outp outn unit_cell
XA142 vdda vbp vbc vdda 0 outp outn unit_cell
XA143 vdda vbp vbc vdda 0 outp outn unit_cell
XA144 vdda vbp vbc vdda 0 outp outn unit_cell
XA145 vdda vbp vbc vdda 0 outp outn unit_cell
XA146 vdda vbp vbc vdda 0 outp outn unit_cell
XA147 vdda vbp vbc vdda 0 outp outn unit_cell
XA148 vdda vbp vbc vdda 0 outp outn unit_cell
XA149 vdda vbp vbc vdda 0 outp outn unit_cell
XA150 vdda vbp vbc vdda 0 outp outn unit_cell
XA151 vdda vbp vbc vdda 0 outp outn unit_cell
XA152 vdda vbp vbc vdda 0 outp outn unit_cell
XA153 vdda vbp vbc vdda 0 outp outn unit_cell
XA154 vdda vbp vbc vdda 0 outp outn unit_cell
XA155 vdda vbp vbc vdda 0 outp outn unit_cell
XA156 vdda vbp vbc vdda 0 outp outn unit_cell
XA157 vdda vbp vbc vdda 0 outp outn unit_cell
XA158 vdda vbp vbc vdda 0 outp outn unit_cell
XA159 vdda vbp vbc vdda 0 outp outn unit_cell
XA160 vdda vbp vbc vdda 0 outp outn unit_cell
XA161 vdda vbp vbc vdda 0 outp outn unit_cell
XA162 vdda vbp vbc vdda 0 outp outn unit_cell
XA163 vdda vbp vbc vdda 0 outp outn unit_cell
XA164 vdda vbp vbc vdda 0 outp outn unit_cell
XA165 vdda vbp vbc vdda 0 outp outn unit_cell
XA166 vdda vbp vbc vdda 0 outp outn unit_cell
XA167 vdda vbp vbc vdda 0 outp outn unit_cell
XA168 vdda vbp vbc vdda 0 outp outn unit_cell
XA169 vdda vbp vbc vdda 0 outp outn unit_cell
XA170 vdda vbp vbc vdda 0 outp outn unit_cell
XA171 vdda vbp vbc vdda 0 outp outn unit_cell
XA172 vdda vbp vbc vdda 0 outp outn unit_cell
XA173 vdda vbp vbc vdda 0 outp outn unit_cell
XA174 vdda vbp vbc vdda 0 outp outn unit_cell
XA175 vdda vbp vbc vdda 0 outp outn unit_cell
XA176 vdda vbp vbc vdda 0 outp outn unit_cell
XA177 vdda vbp vbc vdda 0 outp outn unit_cell
XA178 vdda vbp vbc vdda 0 outp outn unit_cell
XA179 vdda vbp vbc vdda 0 outp outn unit_cell
XA180 vdda vbp vbc vdda 0 outp outn unit_cell
XA181 vdda vbp vbc vdda 0 outp outn unit_cell
XA182 vdda vbp vbc vdda 0 outp outn unit_cell
XA183 vdda vbp vbc vdda 0 outp outn unit_cell
XA184 vdda vbp vbc vdda 0 outp outn unit_cell
XA185 vdda vbp vbc vdda 0 outp outn unit_cell
XA186 vdda vbp vbc vdda 0 outp outn unit_cell
XA187 vdda vbp vbc vdda 0 outp outn unit_cell
XA188 vdda vbp vbc vdda 0 outp outn unit_cell
XA189 vdda vbp vbc vdda 0 outp outn unit_cell
XA190 vdda vbp vbc vdda 0 outp outn unit_cell
XA191 vdda vbp vbc vdda 0 outp outn unit_cell
XA192 vdda vbp vbc vdda 0 outp outn unit_cell
XA193 vdda vbp vbc vdda 0 outp outn unit_cell
XA194 vdda vbp vbc vdda 0 outp outn unit_cell
XA195 vdda vbp vbc vdda 0 outp outn unit_cell
XA196 vdda vbp vbc vdda 0 outp outn unit_cell
XA197 vdda vbp vbc vdda 0 outp outn unit_cell
XA198 vdda vbp vbc vdda 0 outp outn unit_cell
XA199 vdda vbp vbc vdda 0 outp outn unit_cell
XA200 vdda vbp vbc vdda 0 outp outn unit_cell
XA201 vdda vbp vbc vdda 0 outp outn unit_cell
XA202 vdda vbp vbc vdda 0 outp outn unit_cell
XA203 vdda vbp vbc vdda 0 outp outn unit_cell
XA204 vdda vbp vbc vdda 0 outp outn unit_cell
XA205 vdda vbp vbc vdda 0 outp outn unit_cell
XA206 vdda vbp vbc vdda 0 outp outn unit_cell
XA207 vdda vbp vbc vdda 0 outp outn unit_cell
XA208 vdda vbp vbc vdda 0 outp outn unit_cell
XA209 vdda vbp vbc vdda 0 outp outn unit_cell

* output capacitors, line wiring and next stage
XCOUTP outp 0 cap_cmim w=36.5u l=36.5u
XCOUTN outn 0 cap_cmim w=36.5u l=36.5u
CWOUTP outp 0 700f
CWOUTN outn 0 700f
CNP outp 0 0.5p
CNN outn 0 0.5p

* unit nodes near their levels; the solve stalled at ss, -40 C without them
.nodeset v(xmsb.xu00.com)=1.05 v(xmsb.xu00.src)={vdd-0.8} v(xmsb.xu01.com)=1.05 v(xmsb.xu01.src)={vdd-0.8} v(xmsb.xu02.com)=1.05 v(xmsb.xu02.src)={vdd-0.8} v(xmsb.xu03.com)=1.05 v(xmsb.xu03.src)={vdd-0.8} v(xmsb.xu04.com)=1.05 v(xmsb.xu04.src)={vdd-0.8} v(xmsb.xu05.com)=1.05 v(xmsb.xu05.src)={vdd-0.8} v(xmsb.xu06.com)=1.05 v(xmsb.xu06.src)={vdd-0.8} v(xmsb.xu07.com)=1.05 v(xmsb.xu07.src)={vdd-0.8}
.nodeset v(xmsb.xu08.com)=1.05 v(xmsb.xu08.src)={vdd-0.8} v(xmsb.xu09.com)=1.05 v(xmsb.xu09.src)={vdd-0.8} v(xmsb.xu10.com)=1.05 v(xmsb.xu10.src)={vdd-0.8} v(xmsb.xu11.com)=1.05 v(xmsb.xu11.src)={vdd-0.8} v(xmsb.xu12.com)=1.05 v(xmsb.xu12.src)={vdd-0.8} v(xmsb.xu13.com)=1.05 v(xmsb.xu13.src)={vdd-0.8} v(xmsb.xu14.com)=1.05 v(xmsb.xu14.src)={vdd-0.8} v(xmsb.xu15.com)=1.05 v(xmsb.xu15.src)={vdd-0.8}
.nodeset v(xlsb.com)=1.05 v(xlsb.src)={vdd-0.8} v(xu01.com)=1.05 v(xu01.src)={vdd-0.8} v(xu02.com)=1.05 v(xu02.src)={vdd-0.8} v(xu03.com)=1.05 v(xu03.src)={vdd-0.8} v(xu04.com)=1.05 v(xu04.src)={vdd-0.8} v(xu05.com)=1.05 v(xu05.src)={vdd-0.8} v(xu06.com)=1.05 v(xu06.src)={vdd-0.8} v(xu07.com)=1.05 v(xu07.src)={vdd-0.8}
.nodeset v(xu08.com)=1.05 v(xu08.src)={vdd-0.8} v(xu09.com)=1.05 v(xu09.src)={vdd-0.8} v(xu10.com)=1.05 v(xu10.src)={vdd-0.8} v(xu11.com)=1.05 v(xu11.src)={vdd-0.8} v(xu12.com)=1.05 v(xu12.src)={vdd-0.8} v(xu13.com)=1.05 v(xu13.src)={vdd-0.8} v(xu14.com)=1.05 v(xu14.src)={vdd-0.8} v(xu15.com)=1.05 v(xu15.src)={vdd-0.8}
.nodeset v(xu16.com)=1.05 v(xu16.src)={vdd-0.8} v(xu17.com)=1.05 v(xu17.src)={vdd-0.8} v(xu18.com)=1.05 v(xu18.src)={vdd-0.8} v(xu19.com)=1.05 v(xu19.src)={vdd-0.8} v(xu20.com)=1.05 v(xu20.src)={vdd-0.8} v(xu21.com)=1.05 v(xu21.src)={vdd-0.8} v(xu22.com)=1.05 v(xu22.src)={vdd-0.8} v(xu23.com)=1.05 v(xu23.src)={vdd-0.8}
.nodeset v(xu24.com)=1.05 v(xu24.src)={vdd-0.8} v(xu25.com)=1.05 v(xu25.src)={vdd-0.8} v(xu26.com)=1.05 v(xu26.src)={vdd-0.8} v(xu27.com)=1.05 v(xu27.src)={vdd-0.8} v(xu28.com)=1.05 v(xu28.src)={vdd-0.8} v(xui.com)=1.05 v(xui.src)={vdd-0.8} v(xa001.com)=1.05 v(xa001.src)={vdd-0.8} v(xa002.com)=1.05 v(xa002.src)={vdd-0.8}
.nodeset v(xa003.com)=1.05 v(xa003.src)={vdd-0.8} v(xa004.com)=1.05 v(xa004.src)={vdd-0.8} v(xa005.com)=1.05 v(xa005.src)={vdd-0.8} v(xa006.com)=1.05 v(xa006.src)={vdd-0.8} v(xa007.com)=1.05 v(xa007.src)={vdd-0.8} v(xa008.com)=1.05 v(xa008.src)={vdd-0.8} v(xa009.com)=1.05 v(xa009.src)={vdd-0.8} v(xa010.com)=1.05 v(xa010.src)={vdd-0.8}
.nodeset v(xa011.com)=1.05 v(xa011.src)={vdd-0.8} v(xa012.com)=1.05 v(xa012.src)={vdd-0.8} v(xa013.com)=1.05 v(xa013.src)={vdd-0.8} v(xa014.com)=1.05 v(xa014.src)={vdd-0.8} v(xa015.com)=1.05 v(xa015.src)={vdd-0.8} v(xa016.com)=1.05 v(xa016.src)={vdd-0.8} v(xa017.com)=1.05 v(xa017.src)={vdd-0.8} v(xa018.com)=1.05 v(xa018.src)={vdd-0.8}
.nodeset v(xa019.com)=1.05 v(xa019.src)={vdd-0.8} v(xa020.com)=1.05 v(xa020.src)={vdd-0.8} v(xa021.com)=1.05 v(xa021.src)={vdd-0.8} v(xa022.com)=1.05 v(xa022.src)={vdd-0.8} v(xa023.com)=1.05 v(xa023.src)={vdd-0.8} v(xa024.com)=1.05 v(xa024.src)={vdd-0.8} v(xa025.com)=1.05 v(xa025.src)={vdd-0.8} v(xa026.com)=1.05 v(xa026.src)={vdd-0.8}
.nodeset v(xa027.com)=1.05 v(xa027.src)={vdd-0.8} v(xa028.com)=1.05 v(xa028.src)={vdd-0.8} v(xa029.com)=1.05 v(xa029.src)={vdd-0.8} v(xa030.com)=1.05 v(xa030.src)={vdd-0.8} v(xa031.com)=1.05 v(xa031.src)={vdd-0.8} v(xa032.com)=1.05 v(xa032.src)={vdd-0.8} v(xa033.com)=1.05 v(xa033.src)={vdd-0.8} v(xa034.com)=1.05 v(xa034.src)={vdd-0.8}
.nodeset v(xa035.com)=1.05 v(xa035.src)={vdd-0.8} v(xa036.com)=1.05 v(xa036.src)={vdd-0.8} v(xa037.com)=1.05 v(xa037.src)={vdd-0.8} v(xa038.com)=1.05 v(xa038.src)={vdd-0.8} v(xa039.com)=1.05 v(xa039.src)={vdd-0.8} v(xa040.com)=1.05 v(xa040.src)={vdd-0.8} v(xa041.com)=1.05 v(xa041.src)={vdd-0.8} v(xa042.com)=1.05 v(xa042.src)={vdd-0.8}
.nodeset v(xa043.com)=1.05 v(xa043.src)={vdd-0.8} v(xa044.com)=1.05 v(xa044.src)={vdd-0.8} v(xa045.com)=1.05 v(xa045.src)={vdd-0.8} v(xa046.com)=1.05 v(xa046.src)={vdd-0.8} v(xa047.com)=1.05 v(xa047.src)={vdd-0.8} v(xa048.com)=1.05 v(xa048.src)={vdd-0.8} v(xa049.com)=1.05 v(xa049.src)={vdd-0.8} v(xa050.com)=1.05 v(xa050.src)={vdd-0.8}
.nodeset v(xa051.com)=1.05 v(xa051.src)={vdd-0.8} v(xa052.com)=1.05 v(xa052.src)={vdd-0.8} v(xa053.com)=1.05 v(xa053.src)={vdd-0.8} v(xa054.com)=1.05 v(xa054.src)={vdd-0.8} v(xa055.com)=1.05 v(xa055.src)={vdd-0.8} v(xa056.com)=1.05 v(xa056.src)={vdd-0.8} v(xa057.com)=1.05 v(xa057.src)={vdd-0.8} v(xa058.com)=1.05 v(xa058.src)={vdd-0.8}
.nodeset v(xa059.com)=1.05 v(xa059.src)={vdd-0.8} v(xa060.com)=1.05 v(xa060.src)={vdd-0.8} v(xa061.com)=1.05 v(xa061.src)={vdd-0.8} v(xa062.com)=1.05 v(xa062.src)={vdd-0.8} v(xa063.com)=1.05 v(xa063.src)={vdd-0.8} v(xa064.com)=1.05 v(xa064.src)={vdd-0.8} v(xa065.com)=1.05 v(xa065.src)={vdd-0.8} v(xa066.com)=1.05 v(xa066.src)={vdd-0.8}
.nodeset v(xa067.com)=1.05 v(xa067.src)={vdd-0.8} v(xa068.com)=1.05 v(xa068.src)={vdd-0.8} v(xa069.com)=1.05 v(xa069.src)={vdd-0.8} v(xa070.com)=1.05 v(xa070.src)={vdd-0.8} v(xa071.com)=1.05 v(xa071.src)={vdd-0.8} v(xa072.com)=1.05 v(xa072.src)={vdd-0.8} v(xa073.com)=1.05 v(xa073.src)={vdd-0.8} v(xa074.com)=1.05 v(xa074.src)={vdd-0.8}
.nodeset v(xa075.com)=1.05 v(xa075.src)={vdd-0.8} v(xa076.com)=1.05 v(xa076.src)={vdd-0.8} v(xa077.com)=1.05 v(xa077.src)={vdd-0.8} v(xa078.com)=1.05 v(xa078.src)={vdd-0.8} v(xa079.com)=1.05 v(xa079.src)={vdd-0.8} v(xa080.com)=1.05 v(xa080.src)={vdd-0.8} v(xa081.com)=1.05 v(xa081.src)={vdd-0.8} v(xa082.com)=1.05 v(xa082.src)={vdd-0.8}
.nodeset v(xa083.com)=1.05 v(xa083.src)={vdd-0.8} v(xa084.com)=1.05 v(xa084.src)={vdd-0.8} v(xa085.com)=1.05 v(xa085.src)={vdd-0.8} v(xa086.com)=1.05 v(xa086.src)={vdd-0.8} v(xa087.com)=1.05 v(xa087.src)={vdd-0.8} v(xa088.com)=1.05 v(xa088.src)={vdd-0.8} v(xa089.com)=1.05 v(xa089.src)={vdd-0.8} v(xa090.com)=1.05 v(xa090.src)={vdd-0.8}
.nodeset v(xa091.com)=1.05 v(xa091.src)={vdd-0.8} v(xa092.com)=1.05 v(xa092.src)={vdd-0.8} v(xa093.com)=1.05 v(xa093.src)={vdd-0.8} v(xa094.com)=1.05 v(xa094.src)={vdd-0.8} v(xa095.com)=1.05 v(xa095.src)={vdd-0.8} v(xa096.com)=1.05 v(xa096.src)={vdd-0.8} v(xa097.com)=1.05 v(xa097.src)={vdd-0.8} v(xa098.com)=1.05 v(xa098.src)={vdd-0.8}
.nodeset v(xa099.com)=1.05 v(xa099.src)={vdd-0.8} v(xa100.com)=1.05 v(xa100.src)={vdd-0.8} v(xa101.com)=1.05 v(xa101.src)={vdd-0.8} v(xa102.com)=1.05 v(xa102.src)={vdd-0.8} v(xa103.com)=1.05 v(xa103.src)={vdd-0.8} v(xa104.com)=1.05 v(xa104.src)={vdd-0.8} v(xa105.com)=1.05 v(xa105.src)={vdd-0.8} v(xa106.com)=1.05 v(xa106.src)={vdd-0.8}
.nodeset v(xa107.com)=1.05 v(xa107.src)={vdd-0.8} v(xa108.com)=1.05 v(xa108.src)={vdd-0.8} v(xa109.com)=1.05 v(xa109.src)={vdd-0.8} v(xa110.com)=1.05 v(xa110.src)={vdd-0.8} v(xa111.com)=1.05 v(xa111.src)={vdd-0.8} v(xa112.com)=1.05 v(xa112.src)={vdd-0.8} v(xa113.com)=1.05 v(xa113.src)={vdd-0.8} v(xa114.com)=1.05 v(xa114.src)={vdd-0.8}
.nodeset v(xa115.com)=1.05 v(xa115.src)={vdd-0.8} v(xa116.com)=1.05 v(xa116.src)={vdd-0.8} v(xa117.com)=1.05 v(xa117.src)={vdd-0.8} v(xa118.com)=1.05 v(xa118.src)={vdd-0.8} v(xa119.com)=1.05 v(xa119.src)={vdd-0.8} v(xa120.com)=1.05 v(xa120.src)={vdd-0.8} v(xa121.com)=1.05 v(xa121.src)={vdd-0.8} v(xa122.com)=1.05 v(xa122.src)={vdd-0.8}
.nodeset v(xa123.com)=1.05 v(xa123.src)={vdd-0.8} v(xa124.com)=1.05 v(xa124.src)={vdd-0.8} v(xa125.com)=1.05 v(xa125.src)={vdd-0.8} v(xa126.com)=1.05 v(xa126.src)={vdd-0.8} v(xa127.com)=1.05 v(xa127.src)={vdd-0.8} v(xa128.com)=1.05 v(xa128.src)={vdd-0.8} v(xa129.com)=1.05 v(xa129.src)={vdd-0.8} v(xa130.com)=1.05 v(xa130.src)={vdd-0.8}
.nodeset v(xa131.com)=1.05 v(xa131.src)={vdd-0.8} v(xa132.com)=1.05 v(xa132.src)={vdd-0.8} v(xa133.com)=1.05 v(xa133.src)={vdd-0.8} v(xa134.com)=1.05 v(xa134.src)={vdd-0.8} v(xa135.com)=1.05 v(xa135.src)={vdd-0.8} v(xa136.com)=1.05 v(xa136.src)={vdd-0.8} v(xa137.com)=1.05 v(xa137.src)={vdd-0.8} v(xa138.com)=1.05 v(xa138.src)={vdd-0.8}
.nodeset v(xa139.com)=1.05 v(xa139.src)={vdd-0.8} v(xa140.com)=1.05 v(xa140.src)={vdd-0.8} v(xa141.com)=1.05 v(xa141.src)={vdd-0.8} v(xa142.com)=1.05 v(xa142.src)={vdd-0.8} v(xa143.com)=1.05 v(xa143.src)={vdd-0.8} v(xa144.com)=1.05 v(xa144.src)={vdd-0.8} v(xa145.com)=1.05 v(xa145.src)={vdd-0.8} v(xa146.com)=1.05 v(xa146.src)={vdd-0.8}
.nodeset v(xa147.com)=1.05 v(xa147.src)={vdd-0.8} v(xa148.com)=1.05 v(xa148.src)={vdd-0.8} v(xa149.com)=1.05 v(xa149.src)={vdd-0.8} v(xa150.com)=1.05 v(xa150.src)={vdd-0.8} v(xa151.com)=1.05 v(xa151.src)={vdd-0.8} v(xa152.com)=1.05 v(xa152.src)={vdd-0.8} v(xa153.com)=1.05 v(xa153.src)={vdd-0.8} v(xa154.com)=1.05 v(xa154.src)={vdd-0.8}
.nodeset v(xa155.com)=1.05 v(xa155.src)={vdd-0.8} v(xa156.com)=1.05 v(xa156.src)={vdd-0.8} v(xa157.com)=1.05 v(xa157.src)={vdd-0.8} v(xa158.com)=1.05 v(xa158.src)={vdd-0.8} v(xa159.com)=1.05 v(xa159.src)={vdd-0.8} v(xa160.com)=1.05 v(xa160.src)={vdd-0.8} v(xa161.com)=1.05 v(xa161.src)={vdd-0.8} v(xa162.com)=1.05 v(xa162.src)={vdd-0.8}
.nodeset v(xa163.com)=1.05 v(xa163.src)={vdd-0.8} v(xa164.com)=1.05 v(xa164.src)={vdd-0.8} v(xa165.com)=1.05 v(xa165.src)={vdd-0.8} v(xa166.com)=1.05 v(xa166.src)={vdd-0.8} v(xa167.com)=1.05 v(xa167.src)={vdd-0.8} v(xa168.com)=1.05 v(xa168.src)={vdd-0.8} v(xa169.com)=1.05 v(xa169.src)={vdd-0.8} v(xa170.com)=1.05 v(xa170.src)={vdd-0.8}
.nodeset v(xa171.com)=1.05 v(xa171.src)={vdd-0.8} v(xa172.com)=1.05 v(xa172.src)={vdd-0.8} v(xa173.com)=1.05 v(xa173.src)={vdd-0.8} v(xa174.com)=1.05 v(xa174.src)={vdd-0.8} v(xa175.com)=1.05 v(xa175.src)={vdd-0.8} v(xa176.com)=1.05 v(xa176.src)={vdd-0.8} v(xa177.com)=1.05 v(xa177.src)={vdd-0.8} v(xa178.com)=1.05 v(xa178.src)={vdd-0.8}
.nodeset v(xa179.com)=1.05 v(xa179.src)={vdd-0.8} v(xa180.com)=1.05 v(xa180.src)={vdd-0.8} v(xa181.com)=1.05 v(xa181.src)={vdd-0.8} v(xa182.com)=1.05 v(xa182.src)={vdd-0.8} v(xa183.com)=1.05 v(xa183.src)={vdd-0.8} v(xa184.com)=1.05 v(xa184.src)={vdd-0.8} v(xa185.com)=1.05 v(xa185.src)={vdd-0.8} v(xa186.com)=1.05 v(xa186.src)={vdd-0.8}
.nodeset v(xa187.com)=1.05 v(xa187.src)={vdd-0.8} v(xa188.com)=1.05 v(xa188.src)={vdd-0.8} v(xa189.com)=1.05 v(xa189.src)={vdd-0.8} v(xa190.com)=1.05 v(xa190.src)={vdd-0.8} v(xa191.com)=1.05 v(xa191.src)={vdd-0.8} v(xa192.com)=1.05 v(xa192.src)={vdd-0.8} v(xa193.com)=1.05 v(xa193.src)={vdd-0.8} v(xa194.com)=1.05 v(xa194.src)={vdd-0.8}
.nodeset v(xa195.com)=1.05 v(xa195.src)={vdd-0.8} v(xa196.com)=1.05 v(xa196.src)={vdd-0.8} v(xa197.com)=1.05 v(xa197.src)={vdd-0.8} v(xa198.com)=1.05 v(xa198.src)={vdd-0.8} v(xa199.com)=1.05 v(xa199.src)={vdd-0.8} v(xa200.com)=1.05 v(xa200.src)={vdd-0.8} v(xa201.com)=1.05 v(xa201.src)={vdd-0.8} v(xa202.com)=1.05 v(xa202.src)={vdd-0.8}
.nodeset v(xa203.com)=1.05 v(xa203.src)={vdd-0.8} v(xa204.com)=1.05 v(xa204.src)={vdd-0.8} v(xa205.com)=1.05 v(xa205.src)={vdd-0.8} v(xa206.com)=1.05 v(xa206.src)={vdd-0.8} v(xa207.com)=1.05 v(xa207.src)={vdd-0.8} v(xa208.com)=1.05 v(xa208.src)={vdd-0.8} v(xa209.com)=1.05 v(xa209.src)={vdd-0.8}

* bias loop, VOFF and trim slices near their balanced point, as in the whole-macro decks
* The op-amp's inner nodes carry the drawn core's names, so this deck expects its extraction.
.nodeset v(drive)=2.35 v(xbias.rbtop)=1.2 v(vbp)={vdd-1.1} v(vbc)={vdd-1.7} v(outp)=0.2 v(outn)=0.2
.nodeset v(xbias.rb01)=1.1294 v(xbias.rb02)=1.0588 v(xbias.rb03)=0.9882 v(xbias.rb04)=0.9176 v(xbias.rb05)=0.8471 v(xbias.rb06)=0.7765 v(xbias.rb07)=0.7059 v(xbias.rb08)=0.6353 v(xbias.rb09)=0.5647 v(xbias.rb10)=0.4941 v(xbias.rb11)=0.4235 v(xbias.rb12)=0.3529 v(xbias.rb13)=0.2824 v(xbias.rb14)=0.2118 v(xbias.rb15)=0.1412 v(xbias.rb16)=0.0706
.nodeset v(xbias.opres1)=1.9250 v(xbias.opres2)=1.6500 v(xbias.opres3)=1.3750 v(xbias.opres4)=1.1000 v(xbias.opres5)=0.8250 v(xbias.opres6)=0.5500 v(xbias.opres7)=0.2750
.nodeset v(xbias.xoa_pbias)={vdd-1.1} v(xbias.xoa_tail)=2.3 v(xbias.xoa_n1)=0.8 v(xbias.xoa_n2)=0.8 v(xbias.xoa_nres)=0.02 v(xbias.xoa_enb)=0 v(xbias.xoa_nz)=0.8
.nodeset v(trim0a)=0 v(trim0ab)={vdd} v(xbias.mid0)={vdd-0.56} v(xbias.cas0)={vdd-1.08} v(trim1a)=0 v(trim1ab)={vdd} v(xbias.mid1)={vdd-0.56} v(xbias.cas1)={vdd-1.08} v(trim2a)=0 v(trim2ab)={vdd} v(xbias.mid2)={vdd-0.56} v(xbias.cas2)={vdd-1.08} v(trim3a)=0 v(trim3ab)={vdd} v(xbias.mid3)={vdd-0.56} v(xbias.cas3)={vdd-1.08} v(trim4a)={vdd} v(trim4ab)=0 v(xbias.mid4)={vdd} v(xbias.cas4)={vdd}
.nodeset v(ens)={vdd} v(ens_b)=0 v(ena)={vdd} v(xbias.mid)={vdd-0.6} v(xbias.nbn)=1.0
.nodeset v(voff)=1.0 v(vt_gate)=0.9 v(xvoff.enable_b)=0 v(xvoff.ref)={vdd-1.3} v(xvoff.level)=0.97 v(xvoff.sink_ref)=1.14

* reset released at the operating point, its delay capacitor charged; left free, the solve at
* ff, -40 C failed in gmin stepping
.ic v(xpor.timer)={vdd} v(rsta)=0

* master latches held at their data by the operating point, clock low
* At -40 C an operating point left free to pick the states of 31 latches stalled in gmin stepping.
.ic v(xdm.master_q)=0 v(xdm.master_qb)={vdd}
.ic v(xdl.master_q)=0 v(xdl.master_qb)={vdd}
.ic v(xd01.master_q)=0 v(xd01.master_qb)={vdd}
.ic v(xd02.master_q)=0 v(xd02.master_qb)={vdd}
.ic v(xd03.master_q)=0 v(xd03.master_qb)={vdd}
.ic v(xd04.master_q)=0 v(xd04.master_qb)={vdd}
.ic v(xd05.master_q)=0 v(xd05.master_qb)={vdd}
.ic v(xd06.master_q)=0 v(xd06.master_qb)={vdd}
.ic v(xd07.master_q)=0 v(xd07.master_qb)={vdd}
.ic v(xd08.master_q)=0 v(xd08.master_qb)={vdd}
.ic v(xd09.master_q)=0 v(xd09.master_qb)={vdd}
.ic v(xd10.master_q)=0 v(xd10.master_qb)={vdd}
.ic v(xd11.master_q)=0 v(xd11.master_qb)={vdd}
.ic v(xd12.master_q)=0 v(xd12.master_qb)={vdd}
.ic v(xd13.master_q)=0 v(xd13.master_qb)={vdd}
.ic v(xd14.master_q)=0 v(xd14.master_qb)={vdd}
.ic v(xd15.master_q)=0 v(xd15.master_qb)={vdd}
.ic v(xd16.master_q)=0 v(xd16.master_qb)={vdd}
.ic v(xd17.master_q)=0 v(xd17.master_qb)={vdd}
.ic v(xd18.master_q)=0 v(xd18.master_qb)={vdd}
.ic v(xd19.master_q)=0 v(xd19.master_qb)={vdd}
.ic v(xd20.master_q)=0 v(xd20.master_qb)={vdd}
.ic v(xd21.master_q)=0 v(xd21.master_qb)={vdd}
.ic v(xd22.master_q)=0 v(xd22.master_qb)={vdd}
.ic v(xd23.master_q)=0 v(xd23.master_qb)={vdd}
.ic v(xd24.master_q)=0 v(xd24.master_qb)={vdd}
.ic v(xd25.master_q)=0 v(xd25.master_qb)={vdd}
.ic v(xd26.master_q)=0 v(xd26.master_qb)={vdd}
.ic v(xd27.master_q)=0 v(xd27.master_qb)={vdd}
.ic v(xd28.master_q)=0 v(xd28.master_qb)={vdd}
.ic v(xdi.master_q)={vdd} v(xdi.master_qb)=0

.control
set num_threads=1
save clk_pin cka swp_msb swn_msb swp_lsb swn_lsb swp_idle swn_idle voff vt_gate xmsb.xu00.com xlsb.com xui.com vdda vddd
+ rsta ena vdda#branch vddac#branch vddak#branch vddal#branch vddam#branch vddas#branch vddai#branch vddar#branch vddd#branch
tran 0.02n 42n 0 0.1n

let supply = v(vdda)[length(v(vdda))-1]
let logic = v(vddd)[length(v(vddd))-1]
let half_a = supply/2
let half_d = logic/2
let d_msb = v(swp_msb)-v(swn_msb)
let d_lsb = v(swp_lsb)-v(swn_lsb)

* clock path, on the falling edges at 27 ns and 37 ns
meas tran pin_a when v(clk_pin)=$&half_d fall=3
meas tran pin_b when v(clk_pin)=$&half_d fall=4
meas tran cka_a when v(cka)=$&half_a fall=3
meas tran cka_b when v(cka)=$&half_a fall=4
let clock_path_ns = max(cka_a-pin_a, cka_b-pin_b)*1e9

* driver delay to the gate crossing, SWP falling at 27 ns and SWN falling at 37 ns
meas tran cross_msb_a when d_msb=0 td=27n
meas tran cross_msb_b when d_msb=0 td=37n
meas tran cross_lsb_a when d_lsb=0 td=27n
meas tran cross_lsb_b when d_lsb=0 td=37n
let driver_msb_ns = max(cross_msb_a-cka_a, cross_msb_b-cka_b)*1e9
let driver_lsb_ns = max(cross_lsb_a-cka_a, cross_lsb_b-cka_b)*1e9
let driver_ns = max(driver_msb_ns, driver_lsb_ns)
meas tran cross_msb_a_v find v(swp_msb) at=cross_msb_a
meas tran cross_msb_b_v find v(swp_msb) at=cross_msb_b
meas tran cross_lsb_a_v find v(swp_lsb) at=cross_lsb_a
meas tran cross_lsb_b_v find v(swp_lsb) at=cross_lsb_b
let cross_v = max(max(cross_msb_a_v, cross_msb_b_v), max(cross_lsb_a_v, cross_lsb_b_v))

* on gate: 1 ns after it starts to fall (10% of its swing), against VSSA
meas tran off_msb_v find v(swp_msb) at=26.5n
meas tran off_lsb_v find v(swp_lsb) at=26.5n
let start_msb_level = 0.9*off_msb_v
let start_lsb_level = 0.9*off_lsb_v
meas tran start_msb when v(swp_msb)=$&start_msb_level fall=1 td=27n
meas tran start_lsb when v(swp_lsb)=$&start_lsb_level fall=1 td=27n
let at_msb = start_msb + 1n
let at_lsb = start_lsb + 1n
meas tran on_msb_1ns_v find v(swp_msb) at=$&at_msb
meas tran on_lsb_1ns_v find v(swp_lsb) at=$&at_lsb
let on_gate_1ns_mv = max(abs(on_msb_1ns_v), abs(on_lsb_1ns_v))*1e3

* common node of an on unit from 2 ns after the capture at 27 ns to the next capture
let early = cka_a + 2n
meas tran common_msb_max max v(xmsb.xu00.com) from=$&early to=$&cka_b
meas tran common_msb_min min v(xmsb.xu00.com) from=$&early to=$&cka_b
meas tran common_lsb_max max v(xlsb.com) from=$&early to=$&cka_b
meas tran common_lsb_min min v(xlsb.com) from=$&early to=$&cka_b
let common_move_mv = max(common_msb_max-common_msb_min, common_lsb_max-common_lsb_min)*1e3
meas tran common_node_msb_v find v(xmsb.xu00.com) at=36.5n
meas tran common_node_lsb_v find v(xlsb.com) at=36.5n

* a driver holding its code through the same clock edges
meas tran held_gate_max max v(swp_idle) from=22n to=42n
meas tran held_common_max max v(xui.com) from=$&early to=$&cka_b
meas tran held_common_min min v(xui.com) from=$&early to=$&cka_b
let held_gate_mv = held_gate_max*1e3
let held_common_mv = (held_common_max-held_common_min)*1e3

* off switch against its threshold, settled, with VOFF at its lowest over the last two periods
meas tran vth_gate find v(vt_gate) at=36.5n
let vth_switch_v = 1.5 - vth_gate
meas tran voff_v find v(voff) at=36.5n
meas tran voff_min min v(voff) from=22n to=42n
let off_vsg_v = common_node_msb_v - voff_min
let off_margin_sag_v = vth_switch_v - off_vsg_v
meas tran off_gate_settled_v find v(swn_msb) at=36.5n
let off_margin_v = vth_switch_v - (common_node_msb_v - off_gate_settled_v)
let voff_sag_mv = (voff_v - voff_min)*1e3

* supply currents over the last two periods, with every driver flipping on every edge;
* the block totals scale the measured MSB, LSB and shifter figures to 15 + 15 drivers
* and 30 data shifters plus the clock one
meas tran i_rest avg i(vdda) from=22n to=42n
meas tran i_clock avg i(vddac) from=22n to=42n
meas tran i_clock_ls avg i(vddak) from=22n to=42n
meas tran i_data_ls avg i(vddal) from=22n to=42n
meas tran i_msb avg i(vddam) from=22n to=42n
meas tran i_lsb avg i(vddas) from=22n to=42n
meas tran i_idle avg i(vddai) from=22n to=42n
meas tran i_logic avg i(vddd) from=22n to=42n
meas tran i_reset avg i(vddar) from=22n to=42n
let vdda_ma = -(i_rest+i_clock+i_clock_ls+i_data_ls+i_msb+i_lsb+i_idle+i_reset)*1e3
let vddd_ma = -i_logic*1e3
let clock_buffer_mw = -i_clock*supply*1e3
let driver_msb_mw = -i_msb*supply*1e3
let driver_lsb_mw = -i_lsb*supply*1e3
let driver_idle_mw = -i_idle*supply*1e3
let drivers_clock_mw = clock_buffer_mw + 15*driver_msb_mw + 15*driver_lsb_mw
let clock_ls_mw = -i_clock_ls*supply*1e3
let data_ls_mw = -i_data_ls*supply*1e3
let level_shifters_mw = clock_ls_mw + 30*data_ls_mw

* the reset released and the bias enabled over the whole run
meas tran rsta_max max v(rsta) from=0 to=42n
meas tran ena_min min v(ena) from=0 to=42n
let released = (rsta_max lt 0.1) * (ena_min gt supply-0.1)

echo "released = $&released"
echo "clock_path_ns = $&clock_path_ns"
echo "driver_ns = $&driver_ns"
echo "driver_msb_ns = $&driver_msb_ns"
echo "driver_lsb_ns = $&driver_lsb_ns"
echo "cross_v = $&cross_v"
echo "on_gate_1ns_mv = $&on_gate_1ns_mv"
echo "common_move_mv = $&common_move_mv"
echo "common_node_msb_v = $&common_node_msb_v"
echo "common_node_lsb_v = $&common_node_lsb_v"
echo "held_gate_mv = $&held_gate_mv"
echo "held_common_mv = $&held_common_mv"
echo "vth_switch_v = $&vth_switch_v"
echo "voff_v = $&voff_v"
echo "voff_sag_mv = $&voff_sag_mv"
echo "off_vsg_v = $&off_vsg_v"
echo "off_margin_v = $&off_margin_v"
echo "off_margin_sag_v = $&off_margin_sag_v"
echo "vdda_ma = $&vdda_ma"
echo "vddd_ma = $&vddd_ma"
echo "drivers_clock_mw = $&drivers_clock_mw"
echo "clock_buffer_mw = $&clock_buffer_mw"
echo "driver_msb_mw = $&driver_msb_mw"
echo "driver_lsb_mw = $&driver_lsb_mw"
echo "driver_idle_mw = $&driver_idle_mw"
echo "level_shifters_mw = $&level_shifters_mw"
echo "clock_ls_mw = $&clock_ls_mw"
echo "data_ls_mw = $&data_ls_mw"
.endc
.end
