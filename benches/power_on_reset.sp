power-on reset, a VDDA ramp of 1 ms up and 1 ms down, then a VDDD ramp of 100 us with VDDA up

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option method=gear reltol=1e-4

* supplies through 0.2 ohm, the shifter's VDDA apart so the reset's own current can be read
* VDDA: up over 1 ms, down over 1 ms, then up again at 2.1 ms
* VDDD: up until 2.15 ms, off, up over 100 us from 2.2 ms, down over 100 us from 2.35 ms
VDDA vdda_src 0 pwl(0 0 1m {vdd} 1.05m {vdd} 2.05m 0 2.1m 0 2.11m {vdd})
RDDA vdda_src vdda 0.2
VDDAL vdda_ls_src 0 pwl(0 0 1m {vdd} 1.05m {vdd} 2.05m 0 2.1m 0 2.11m {vdd})
RDDAL vdda_ls_src vdda_ls 0.2
VDDD vddd_src 0 pwl(0 {vddd} 2.15m {vddd} 2.151m 0 2.2m 0 2.3m {vddd} 2.35m {vddd} 2.45m 0)
RDDD vddd_src vddd 0.2

* EN pin through a VDDD kit buffer
* EN is low while VDDA comes back, so the shifter starts the VDDD ramp at the wrong state,
* and then follows VDDD, as a pin tied high does.
VEN en_src 0 pwl(0 {vddd} 2.05m {vddd} 2.051m 0 2.2m 0 2.3m {vddd} 2.35m {vddd} 2.45m 0)
XBEN en en_src vddd 0 sg13g2_buf_2

* EN input buffer, shifter and the reset, as in the analog part
XIBEN vddd 0 en en_buf input_buffer
XLSEN vddd vdda_ls 0 en_buf ens ens_b level_shifter
XPOR vdda 0 vddd ens ena rsta power_on_reset

* loads: 30 drivers' reset inputs (8 fF each) and the row wire, and the bias core's and
* clock buffer's enables
CRSTA rsta 0 0.4p
CENA ena 0 40f

.control
set num_threads=1
save vdda vddd rsta ena ens xpor.not_ready vdda#branch
tran 0.1u 2.5m 0 0.2u

let half_a = v(vdda)/2
let reset_level = v(rsta) - half_a
let ready_level = v(xpor.not_ready) - half_a
let shifter_level = v(ens) - half_a

* VDDA ramp: release on the way up, reset again on the way down
meas tran t_release when reset_level=0 fall=1 td=0.2m
meas tran t_reassert when reset_level=0 rise=1 td=1.05m
meas tran release_v find v(vdda) at=t_release
meas tran reassert_v find v(vdda) at=t_reassert
let vdda_release_v = release_v
let vdda_reassert_v = reassert_v
let hysteresis_mv = (release_v - reassert_v)*1e3

* reset held while VDDA comes up: the lowest VDDA from which RSTA stays within 10% of VDDA,
* and ENA up to 10 us before the release
let before_release = t_release - 10u
let follow_level = v(rsta) - 0.9*v(vdda)
meas tran t_follows when follow_level=0 rise=1
meas tran follows_v find v(vdda) at=t_follows
meas tran t_lapse when follow_level=0 fall=1 td=t_follows
let rsta_follows_v = follows_v
let rsta_held = t_lapse ge (t_release - 0.1u)
meas tran ena_before max v(ena) from=0 to=before_release
let ena_in_reset_mv = ena_before*1e3

* VDDD ramp with VDDA up: replica against a real shifter, then the delay from both good
meas tran t_good when ready_level=0 fall=1 td=2.2m
meas tran t_flip when shifter_level=0 rise=1 td=2.2m
meas tran t_released when reset_level=0 fall=1 td=2.2m
meas tran good_v find v(vddd) at=t_good
meas tran flip_v find v(vddd) at=t_flip
let vddd_good_v = good_v
let shifter_flip_v = flip_v
let vddd_margin_v = good_v - flip_v
let delay_us = (t_released - t_good)*1e6

* VDDD falling: reset again
meas tran t_lost when reset_level=0 rise=1 td=2.35m
meas tran lost_v find v(vddd) at=t_lost
let vddd_lost_v = lost_v

* standing current from VDDA, released with both supplies up
meas tran i_standing avg i(vdda) from=1.0m to=1.05m
meas tran i_standing_2 avg i(vdda) from=2.3m to=2.35m
let standing_ua = -min(i_standing, i_standing_2)*1e6

echo "vdda_release_v = $&vdda_release_v"
echo "vdda_reassert_v = $&vdda_reassert_v"
echo "hysteresis_mv = $&hysteresis_mv"
echo "rsta_follows_v = $&rsta_follows_v"
echo "rsta_held = $&rsta_held"
echo "ena_in_reset_mv = $&ena_in_reset_mv"
echo "vddd_good_v = $&vddd_good_v"
echo "shifter_flip_v = $&shifter_flip_v"
echo "vddd_margin_v = $&vddd_margin_v"
echo "vddd_lost_v = $&vddd_lost_v"
echo "delay_us = $&delay_us"
echo "standing_ua = $&standing_ua"
.endc
.end
