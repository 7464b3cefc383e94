switch driver, clock path and switch gates, 30 drivers on one clock spine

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

* clock pin, 100 MHz, falling edges at 7, 17, 27 and 37 ns
VCLK clk_in 0 pwl(0 0 2n 0 2.1n {vddd} 7n {vddd} 7.1n 0 12n 0 12.1n {vddd} 17n {vddd} 17.1n 0
+ 22n 0 22.1n {vddd} 27n {vddd} 27.1n 0 32n 0 32.1n {vddd} 37n {vddd} 37.1n 0)
XBUFCLK clk_pin clk_in vddd 0 sg13g2_buf_2

* EN pin high, its shifter and the power-on reset, released as in the analog part
XBUFEN en_pin vddd vddd 0 sg13g2_buf_2
XLSEN vddd vdda_reset 0 en_pin ens ens_b level_shifter
XPOR vdda_reset 0 vddd ens ena rsta power_on_reset
* reset line wiring along the row, as in the analog part
CWRST rsta 0 150f

* clock path
XLSCLK vddd vdda_clock_ls 0 clk_pin clock_ls clock_ls_b level_shifter
XCKBUF vdda_clock 0 clock_ls ena cka clock_buffer

* data, launched 1 ns after each rising edge, alternating so every capture flips the outputs
VDAT data_in 0 pwl(0 0 3n 0 3.1n {vddd} 13n {vddd} 13.1n 0 23n 0 23.1n {vddd} 33n {vddd} 33.1n 0)
XBUFM data_msb_pin data_in vddd 0 sg13g2_buf_2
XLSM vddd vdda_data_ls 0 data_msb_pin d_msb db_msb level_shifter
XBUFL data_lsb_pin data_in vddd 0 sg13g2_buf_2
XLSL vddd vdda 0 data_lsb_pin d_lsb db_lsb level_shifter
XBUFR data_rest_pin data_in vddd 0 sg13g2_buf_2
XLSR vddd vdda 0 data_rest_pin d_rest db_rest level_shifter

* bench mirror, master of nine unit sources at 141 uA, cascode bias 0.7 V under VBP
XMB0 vbp vbp vdda vdda sg13_hv_pmos w=12u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMB1 vbp vbp vdda vdda sg13_hv_pmos w=12u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMB2 vbp vbp vdda vdda sg13_hv_pmos w=12u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMB3 vbp vbp vdda vdda sg13_hv_pmos w=12u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMB4 vbp vbp vdda vdda sg13_hv_pmos w=12u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMB5 vbp vbp vdda vdda sg13_hv_pmos w=12u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMB6 vbp vbp vdda vdda sg13_hv_pmos w=12u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMB7 vbp vbp vdda vdda sg13_hv_pmos w=12u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u
XMB8 vbp vbp vdda vdda sg13_hv_pmos w=12u l=2u as=4.08p ad=4.08p ps=24.68u pd=24.68u
IBIAS vbp 0 141u
EVBC vbc_ref 0 vbp 0 1
VVBC vbc_ref vbc 0.7
CVBP vbp 0 200f
CVBC vbc 0 200f

* drivers' off level, from its own buffer on the bench mirror
XVOFF vdda 0 vbp ena voff voff_buffer

* switch threshold: a 2u/0.45u switch, body on source as in the cell, at 100 nA per square
VVTS vt_source 0 1.5
XVT vt_gate vt_gate vt_source vt_source sg13_hv_pmos w=2u l=0.45u as=0.68p ad=0.68p ps=4.68u pd=4.68u
IVT vt_gate 0 444n

* measured drivers, one on an MSB cell and one on an LSB unit
XDM vdda_msb 0 voff cka rsta d_msb db_msb swp_msb swn_msb switch_driver
XMSB vdda vbp vbc swp_msb swn_msb outp outn msb_cell
XDL vdda_lsb 0 voff cka rsta d_lsb db_lsb swp_lsb swn_lsb switch_driver
XLSB vdda vbp vbc swp_lsb swn_lsb outp outn unit_cell

* the other 28 drivers, each on one unit cell; the first 14 stand in for MSB drivers
* and carry 40 fF more on each output, the gate charge of 15 more switches (6.4 fC
* each over the 2.4 V swing at tt)
XD01 vdda 0 voff cka rsta d_rest db_rest swp01 swn01 switch_driver
XU01 vdda vbp vbc swp01 swn01 outp outn unit_cell
CP01 swp01 0 40f
CN01 swn01 0 40f
XD02 vdda 0 voff cka rsta d_rest db_rest swp02 swn02 switch_driver
XU02 vdda vbp vbc swp02 swn02 outp outn unit_cell
CP02 swp02 0 40f
CN02 swn02 0 40f
XD03 vdda 0 voff cka rsta d_rest db_rest swp03 swn03 switch_driver
XU03 vdda vbp vbc swp03 swn03 outp outn unit_cell
CP03 swp03 0 40f
CN03 swn03 0 40f
XD04 vdda 0 voff cka rsta d_rest db_rest swp04 swn04 switch_driver
XU04 vdda vbp vbc swp04 swn04 outp outn unit_cell
CP04 swp04 0 40f
CN04 swn04 0 40f
XD05 vdda 0 voff cka rsta d_rest db_rest swp05 swn05 switch_driver
XU05 vdda vbp vbc swp05 swn05 outp outn unit_cell
CP05 swp05 0 40f
CN05 swn05 0 40f
XD06 vdda 0 voff cka rsta d_rest db_rest swp06 swn06 switch_driver
XU06 vdda vbp vbc swp06 swn06 outp outn unit_cell
CP06 swp06 0 40f
CN06 swn06 0 40f
XD07 vdda 0 voff cka rsta d_rest db_rest swp07 swn07 switch_driver
XU07 vdda vbp vbc swp07 swn07 outp outn unit_cell
CP07 swp07 0 40f
CN07 swn07 0 40f
XD08 vdda 0 voff cka rsta d_rest db_rest swp08 swn08 switch_driver
XU08 vdda vbp vbc swp08 swn08 outp outn unit_cell
CP08 swp08 0 40f
CN08 swn08 0 40f
XD09 vdda 0 voff cka rsta d_rest db_rest swp09 swn09 switch_driver
XU09 vdda vbp vbc swp09 swn09 outp outn unit_cell
CP09 swp09 0 40f
CN09 swn09 0 40f
XD10 vdda 0 voff cka rsta d_rest db_rest swp10 swn10 switch_driver
XU10 vdda vbp vbc swp10 swn10 outp outn unit_cell
CP10 swp10 0 40f
CN10 swn10 0 40f
XD11 vdda 0 voff cka rsta d_rest db_rest swp11 swn11 switch_driver
XU11 vdda vbp vbc swp11 swn11 outp outn unit_cell
CP11 swp11 0 40f
CN11 swn11 0 40f
XD12 vdda 0 voff cka rsta d_rest db_rest swp12 swn12 switch_driver
XU12 vdda vbp vbc swp12 swn12 outp outn unit_cell
CP12 swp12 0 40f
CN12 swn12 0 40f
XD13 vdda 0 voff cka rsta d_rest db_rest swp13 swn13 switch_driver
XU13 vdda vbp vbc swp13 swn13 outp outn unit_cell
CP13 swp13 0 40f
CN13 swn13 0 40f
XD14 vdda 0 voff cka rsta d_rest db_rest swp14 swn14 switch_driver
XU14 vdda vbp vbc swp14 swn14 outp outn unit_cell
CP14 swp14 0 40f
CN14 swn14 0 40f
XD15 vdda 0 voff cka rsta d_rest db_rest swp15 swn15 switch_driver
XU15 vdda vbp vbc swp15 swn15 outp outn unit_cell
XD16 vdda 0 voff cka rsta d_rest db_rest swp16 swn16 switch_driver
XU16 vdda vbp vbc swp16 swn16 outp outn unit_cell
XD17 vdda 0 voff cka rsta d_rest db_rest swp17 swn17 switch_driver
XU17 vdda vbp vbc swp17 swn17 outp outn unit_cell
XD18 vdda 0 voff cka rsta d_rest db_rest swp18 swn18 switch_driver
XU18 vdda vbp vbc swp18 swn18 outp outn unit_cell
XD19 vdda 0 voff cka rsta d_rest db_rest swp19 swn19 switch_driver
XU19 vdda vbp vbc swp19 swn19 outp outn unit_cell
XD20 vdda 0 voff cka rsta d_rest db_rest swp20 swn20 switch_driver
XU20 vdda vbp vbc swp20 swn20 outp outn unit_cell
XD21 vdda 0 voff cka rsta d_rest db_rest swp21 swn21 switch_driver
XU21 vdda vbp vbc swp21 swn21 outp outn unit_cell
XD22 vdda 0 voff cka rsta d_rest db_rest swp22 swn22 switch_driver
XU22 vdda vbp vbc swp22 swn22 outp outn unit_cell
XD23 vdda 0 voff cka rsta d_rest db_rest swp23 swn23 switch_driver
XU23 vdda vbp vbc swp23 swn23 outp outn unit_cell
XD24 vdda 0 voff cka rsta d_rest db_rest swp24 swn24 switch_driver
XU24 vdda vbp vbc swp24 swn24 outp outn unit_cell
XD25 vdda 0 voff cka rsta d_rest db_rest swp25 swn25 switch_driver
XU25 vdda vbp vbc swp25 swn25 outp outn unit_cell
XD26 vdda 0 voff cka rsta d_rest db_rest swp26 swn26 switch_driver
XU26 vdda vbp vbc swp26 swn26 outp outn unit_cell
XD27 vdda 0 voff cka rsta d_rest db_rest swp27 swn27 switch_driver
XU27 vdda vbp vbc swp27 swn27 outp outn unit_cell
XD28 vdda 0 voff cka rsta d_rest db_rest swp28 swn28 switch_driver
XU28 vdda vbp vbc swp28 swn28 outp outn unit_cell

* one driver holding its state, for the clock-only power of a driver
VDDAI vdda_idle_src 0 {vdd}
RDDAI vdda_idle_src vdda_idle 0.2
XDI vdda_idle 0 voff cka rsta vdda_idle 0 swp_idle swn_idle switch_driver
XUI vdda vbp vbc swp_idle swn_idle outp outn unit_cell

* output terminations and next stage
ROUTP outp 0 100
COUTP outp 0 2.5p
ROUTN outn 0 100
COUTN outn 0 2.5p

* unit nodes near their levels; the solve stalled at ss, -40 C without them
.nodeset v(xmsb.xu00.com)=1.05 v(xmsb.xu00.src)={vdd-0.8} v(xmsb.xu01.com)=1.05 v(xmsb.xu01.src)={vdd-0.8} v(xmsb.xu02.com)=1.05 v(xmsb.xu02.src)={vdd-0.8} v(xmsb.xu03.com)=1.05 v(xmsb.xu03.src)={vdd-0.8} v(xmsb.xu04.com)=1.05 v(xmsb.xu04.src)={vdd-0.8} v(xmsb.xu05.com)=1.05 v(xmsb.xu05.src)={vdd-0.8} v(xmsb.xu06.com)=1.05 v(xmsb.xu06.src)={vdd-0.8} v(xmsb.xu07.com)=1.05 v(xmsb.xu07.src)={vdd-0.8}
.nodeset v(xmsb.xu08.com)=1.05 v(xmsb.xu08.src)={vdd-0.8} v(xmsb.xu09.com)=1.05 v(xmsb.xu09.src)={vdd-0.8} v(xmsb.xu10.com)=1.05 v(xmsb.xu10.src)={vdd-0.8} v(xmsb.xu11.com)=1.05 v(xmsb.xu11.src)={vdd-0.8} v(xmsb.xu12.com)=1.05 v(xmsb.xu12.src)={vdd-0.8} v(xmsb.xu13.com)=1.05 v(xmsb.xu13.src)={vdd-0.8} v(xmsb.xu14.com)=1.05 v(xmsb.xu14.src)={vdd-0.8} v(xmsb.xu15.com)=1.05 v(xmsb.xu15.src)={vdd-0.8}
.nodeset v(xlsb.com)=1.05 v(xlsb.src)={vdd-0.8} v(xu01.com)=1.05 v(xu01.src)={vdd-0.8} v(xu02.com)=1.05 v(xu02.src)={vdd-0.8} v(xu03.com)=1.05 v(xu03.src)={vdd-0.8} v(xu04.com)=1.05 v(xu04.src)={vdd-0.8} v(xu05.com)=1.05 v(xu05.src)={vdd-0.8} v(xu06.com)=1.05 v(xu06.src)={vdd-0.8} v(xu07.com)=1.05 v(xu07.src)={vdd-0.8}
.nodeset v(xu08.com)=1.05 v(xu08.src)={vdd-0.8} v(xu09.com)=1.05 v(xu09.src)={vdd-0.8} v(xu10.com)=1.05 v(xu10.src)={vdd-0.8} v(xu11.com)=1.05 v(xu11.src)={vdd-0.8} v(xu12.com)=1.05 v(xu12.src)={vdd-0.8} v(xu13.com)=1.05 v(xu13.src)={vdd-0.8} v(xu14.com)=1.05 v(xu14.src)={vdd-0.8} v(xu15.com)=1.05 v(xu15.src)={vdd-0.8}
.nodeset v(xu16.com)=1.05 v(xu16.src)={vdd-0.8} v(xu17.com)=1.05 v(xu17.src)={vdd-0.8} v(xu18.com)=1.05 v(xu18.src)={vdd-0.8} v(xu19.com)=1.05 v(xu19.src)={vdd-0.8} v(xu20.com)=1.05 v(xu20.src)={vdd-0.8} v(xu21.com)=1.05 v(xu21.src)={vdd-0.8} v(xu22.com)=1.05 v(xu22.src)={vdd-0.8} v(xu23.com)=1.05 v(xu23.src)={vdd-0.8}
.nodeset v(xu24.com)=1.05 v(xu24.src)={vdd-0.8} v(xu25.com)=1.05 v(xu25.src)={vdd-0.8} v(xu26.com)=1.05 v(xu26.src)={vdd-0.8} v(xu27.com)=1.05 v(xu27.src)={vdd-0.8} v(xu28.com)=1.05 v(xu28.src)={vdd-0.8} v(xui.com)=1.05 v(xui.src)={vdd-0.8}

* bias nodes near their levels; without them the solve took four minutes at ss, -40 C
.nodeset v(voff)=1.3 v(vbp)={vdd-1.1} v(vt_gate)=0.9 v(xvoff.ref)=2.3 v(xvoff.sink_ref)=0.9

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
