switch driver, clock path and switch gates, 30 drivers on one clock spine

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/cells/msb_cell.spice
.option method=gear reltol=1e-4

* supplies through 0.2 ohm, split so each block's power can be read
* The run starts from zero with the supplies ramped in 1 ns (uic). At -40 C the
* operating point of 31 bistable latches stalled in gmin stepping for over 10 minutes.
VDDA vdda_src 0 pwl(0 0 1n {vdd})
RDDA vdda_src vdda 0.2
VDDAC vdda_clock_src 0 pwl(0 0 1n {vdd})
RDDAC vdda_clock_src vdda_clock 0.2
VDDAK vdda_clock_ls_src 0 pwl(0 0 1n {vdd})
RDDAK vdda_clock_ls_src vdda_clock_ls 0.2
VDDAL vdda_data_ls_src 0 pwl(0 0 1n {vdd})
RDDAL vdda_data_ls_src vdda_data_ls 0.2
VDDAM vdda_msb_src 0 pwl(0 0 1n {vdd})
RDDAM vdda_msb_src vdda_msb 0.2
VDDAS vdda_lsb_src 0 pwl(0 0 1n {vdd})
RDDAS vdda_lsb_src vdda_lsb 0.2
VDDD vddd_src 0 pwl(0 0 1n {vddd})
RDDD vddd_src vddd 0.2

* clock pin, 100 MHz, falling edges at 7, 17, 27 and 37 ns
VCLK clk_in 0 pwl(0 0 2n 0 2.1n {vddd} 7n {vddd} 7.1n 0 12n 0 12.1n {vddd} 17n {vddd} 17.1n 0
+ 22n 0 22.1n {vddd} 27n {vddd} 27.1n 0 32n 0 32.1n {vddd} 37n {vddd} 37.1n 0)
XBUFCLK clk_pin clk_in vddd 0 sg13g2_buf_2

* clock path
XLSCLK vddd vdda_clock_ls 0 clk_pin clock_ls clock_ls_b level_shifter
XCKBUF vdda_clock 0 clock_ls cka clock_buffer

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

* VLOW from 10 kohm with its 2 pF decoupling
VVLOW vlow_src 0 0.3
RVLOW vlow_src vlow 10k
CVLOW vlow 0 2p
.ic v(vlow)=0.3

* measured drivers, one on an MSB cell and one on an LSB unit
XDM vdda_msb 0 vlow cka d_msb db_msb swp_msb swn_msb switch_driver
XMSB vdda vbp vbc swp_msb swn_msb outp outn msb_cell
XDL vdda_lsb 0 vlow cka d_lsb db_lsb swp_lsb swn_lsb switch_driver
XLSB vdda vbp vbc swp_lsb swn_lsb outp outn unit_cell

* the other 28 drivers, each on one unit cell; the first 14 stand in for MSB drivers
* and carry 40 fF more on each output, the gate charge of 15 more switches (6.4 fC
* each over the 2.4 V swing at tt)
XD01 vdda 0 vlow cka d_rest db_rest swp01 swn01 switch_driver
XU01 vdda vbp vbc swp01 swn01 outp outn unit_cell
CP01 swp01 0 40f
CN01 swn01 0 40f
XD02 vdda 0 vlow cka d_rest db_rest swp02 swn02 switch_driver
XU02 vdda vbp vbc swp02 swn02 outp outn unit_cell
CP02 swp02 0 40f
CN02 swn02 0 40f
XD03 vdda 0 vlow cka d_rest db_rest swp03 swn03 switch_driver
XU03 vdda vbp vbc swp03 swn03 outp outn unit_cell
CP03 swp03 0 40f
CN03 swn03 0 40f
XD04 vdda 0 vlow cka d_rest db_rest swp04 swn04 switch_driver
XU04 vdda vbp vbc swp04 swn04 outp outn unit_cell
CP04 swp04 0 40f
CN04 swn04 0 40f
XD05 vdda 0 vlow cka d_rest db_rest swp05 swn05 switch_driver
XU05 vdda vbp vbc swp05 swn05 outp outn unit_cell
CP05 swp05 0 40f
CN05 swn05 0 40f
XD06 vdda 0 vlow cka d_rest db_rest swp06 swn06 switch_driver
XU06 vdda vbp vbc swp06 swn06 outp outn unit_cell
CP06 swp06 0 40f
CN06 swn06 0 40f
XD07 vdda 0 vlow cka d_rest db_rest swp07 swn07 switch_driver
XU07 vdda vbp vbc swp07 swn07 outp outn unit_cell
CP07 swp07 0 40f
CN07 swn07 0 40f
XD08 vdda 0 vlow cka d_rest db_rest swp08 swn08 switch_driver
XU08 vdda vbp vbc swp08 swn08 outp outn unit_cell
CP08 swp08 0 40f
CN08 swn08 0 40f
XD09 vdda 0 vlow cka d_rest db_rest swp09 swn09 switch_driver
XU09 vdda vbp vbc swp09 swn09 outp outn unit_cell
CP09 swp09 0 40f
CN09 swn09 0 40f
XD10 vdda 0 vlow cka d_rest db_rest swp10 swn10 switch_driver
XU10 vdda vbp vbc swp10 swn10 outp outn unit_cell
CP10 swp10 0 40f
CN10 swn10 0 40f
XD11 vdda 0 vlow cka d_rest db_rest swp11 swn11 switch_driver
XU11 vdda vbp vbc swp11 swn11 outp outn unit_cell
CP11 swp11 0 40f
CN11 swn11 0 40f
XD12 vdda 0 vlow cka d_rest db_rest swp12 swn12 switch_driver
XU12 vdda vbp vbc swp12 swn12 outp outn unit_cell
CP12 swp12 0 40f
CN12 swn12 0 40f
XD13 vdda 0 vlow cka d_rest db_rest swp13 swn13 switch_driver
XU13 vdda vbp vbc swp13 swn13 outp outn unit_cell
CP13 swp13 0 40f
CN13 swn13 0 40f
XD14 vdda 0 vlow cka d_rest db_rest swp14 swn14 switch_driver
XU14 vdda vbp vbc swp14 swn14 outp outn unit_cell
CP14 swp14 0 40f
CN14 swn14 0 40f
XD15 vdda 0 vlow cka d_rest db_rest swp15 swn15 switch_driver
XU15 vdda vbp vbc swp15 swn15 outp outn unit_cell
XD16 vdda 0 vlow cka d_rest db_rest swp16 swn16 switch_driver
XU16 vdda vbp vbc swp16 swn16 outp outn unit_cell
XD17 vdda 0 vlow cka d_rest db_rest swp17 swn17 switch_driver
XU17 vdda vbp vbc swp17 swn17 outp outn unit_cell
XD18 vdda 0 vlow cka d_rest db_rest swp18 swn18 switch_driver
XU18 vdda vbp vbc swp18 swn18 outp outn unit_cell
XD19 vdda 0 vlow cka d_rest db_rest swp19 swn19 switch_driver
XU19 vdda vbp vbc swp19 swn19 outp outn unit_cell
XD20 vdda 0 vlow cka d_rest db_rest swp20 swn20 switch_driver
XU20 vdda vbp vbc swp20 swn20 outp outn unit_cell
XD21 vdda 0 vlow cka d_rest db_rest swp21 swn21 switch_driver
XU21 vdda vbp vbc swp21 swn21 outp outn unit_cell
XD22 vdda 0 vlow cka d_rest db_rest swp22 swn22 switch_driver
XU22 vdda vbp vbc swp22 swn22 outp outn unit_cell
XD23 vdda 0 vlow cka d_rest db_rest swp23 swn23 switch_driver
XU23 vdda vbp vbc swp23 swn23 outp outn unit_cell
XD24 vdda 0 vlow cka d_rest db_rest swp24 swn24 switch_driver
XU24 vdda vbp vbc swp24 swn24 outp outn unit_cell
XD25 vdda 0 vlow cka d_rest db_rest swp25 swn25 switch_driver
XU25 vdda vbp vbc swp25 swn25 outp outn unit_cell
XD26 vdda 0 vlow cka d_rest db_rest swp26 swn26 switch_driver
XU26 vdda vbp vbc swp26 swn26 outp outn unit_cell
XD27 vdda 0 vlow cka d_rest db_rest swp27 swn27 switch_driver
XU27 vdda vbp vbc swp27 swn27 outp outn unit_cell
XD28 vdda 0 vlow cka d_rest db_rest swp28 swn28 switch_driver
XU28 vdda vbp vbc swp28 swn28 outp outn unit_cell

* one driver holding its state, for the clock-only power of a driver
VDDAI vdda_idle_src 0 pwl(0 0 1n {vdd})
RDDAI vdda_idle_src vdda_idle 0.2
XDI vdda_idle 0 vlow cka vdda_idle 0 swp_idle swn_idle switch_driver
XUI vdda vbp vbc swp_idle swn_idle outp outn unit_cell

* output terminations and next stage
ROUTP outp 0 100
COUTP outp 0 2.5p
ROUTN outn 0 100
COUTN outn 0 2.5p

.control
set num_threads=1
save clk_pin cka swp_msb swn_msb swp_lsb swn_lsb vlow xmsb.xu00.com xlsb.com vdda vddd
+ vdda#branch vddac#branch vddak#branch vddal#branch vddam#branch vddas#branch vddai#branch vddd#branch
tran 10p 42n uic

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

* settled levels just before the next capture, SWP low since 27 ns
meas tran low_msb_v find v(swp_msb) at=36.5n
meas tran low_lsb_v find v(swp_lsb) at=36.5n
let low_v = max(low_msb_v, low_lsb_v)
meas tran common_node_msb_v find v(xmsb.xu00.com) at=36.5n
meas tran common_node_lsb_v find v(xlsb.com) at=36.5n

* low level and common node 2 ns and 9 ns after the capture at 27 ns
let early = cka_a + 2n
let late = cka_a + 9n
meas tran low_early_msb_v find v(swp_msb) at=$&early
meas tran low_early_lsb_v find v(swp_lsb) at=$&early
meas tran low_late_msb_v find v(swp_msb) at=$&late
meas tran low_late_lsb_v find v(swp_lsb) at=$&late
meas tran common_early_msb_v find v(xmsb.xu00.com) at=$&early
meas tran common_early_lsb_v find v(xlsb.com) at=$&early
meas tran common_late_msb_v find v(xmsb.xu00.com) at=$&late
meas tran common_late_lsb_v find v(xlsb.com) at=$&late
let low_2ns_v = max(low_early_msb_v, low_early_lsb_v)
let low_9ns_v = max(low_late_msb_v, low_late_lsb_v)
let low_drift_mv = max(abs(low_early_msb_v-low_late_msb_v), abs(low_early_lsb_v-low_late_lsb_v))*1e3
let common_node_2ns_v = max(common_early_msb_v, common_early_lsb_v)
let common_node_9ns_v = max(common_late_msb_v, common_late_lsb_v)

* VLOW disturbance, peak to peak over the last two periods
meas tran vlow_max max v(vlow) from=22n to=42n
meas tran vlow_min min v(vlow) from=22n to=42n
let vlow_excursion_mv = (vlow_max-vlow_min)*1e3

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
let vdda_ma = -(i_rest+i_clock+i_clock_ls+i_data_ls+i_msb+i_lsb+i_idle)*1e3
let vddd_ma = -i_logic*1e3
let clock_buffer_mw = -i_clock*supply*1e3
let driver_msb_mw = -i_msb*supply*1e3
let driver_lsb_mw = -i_lsb*supply*1e3
let driver_idle_mw = -i_idle*supply*1e3
let drivers_clock_mw = clock_buffer_mw + 15*driver_msb_mw + 15*driver_lsb_mw
let clock_ls_mw = -i_clock_ls*supply*1e3
let data_ls_mw = -i_data_ls*supply*1e3
let level_shifters_mw = clock_ls_mw + 30*data_ls_mw

echo "clock_path_ns = $&clock_path_ns"
echo "driver_ns = $&driver_ns"
echo "driver_msb_ns = $&driver_msb_ns"
echo "driver_lsb_ns = $&driver_lsb_ns"
echo "cross_v = $&cross_v"
echo "low_v = $&low_v"
echo "common_node_msb_v = $&common_node_msb_v"
echo "common_node_lsb_v = $&common_node_lsb_v"
echo "low_2ns_v = $&low_2ns_v"
echo "low_9ns_v = $&low_9ns_v"
echo "low_drift_mv = $&low_drift_mv"
echo "common_node_2ns_v = $&common_node_2ns_v"
echo "common_node_9ns_v = $&common_node_9ns_v"
echo "vlow_excursion_mv = $&vlow_excursion_mv"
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
