level shifter flip, VDDD 1.08 V against VDDA 3.6 V

.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* supplies held at the hardest pair for the flip, whatever the corner sets
VDDA vdda_src 0 3.6
RDDA vdda_src vdda 0.2
VDDLS vdda_ls_src 0 3.6
RDDLS vdda_ls_src vdda_ls 0.2
VDDD vddd_src 0 1.08
RDDD vddd_src vddd 0.2

* bias core at the default trim code, enabled, terminations into the next stage
VREF vref_src 0 1.2
RREF vref_src vref 1k
XBIAS vdda 0 vref vdda vdda 0 0 0 0 drive drive vbp vbc outp outn bias_core
CLOADP outp 0 0.5p
CLOADN outn 0 0.5p
CWBP vbp 0 200f
CWBC vbc 0 200f

* the next stage's off level
XVOFF vdda 0 vbp vdda voff voff_buffer

* pin through a kit buffer, high from 2 ns to 12 ns, then the shifter's own input buffer
VIN pin_src 0 pwl(0 0 2n 0 2.1n 1.08 12n 1.08 12.1n 0)
XBUF pin pin_src vddd 0 sg13g2_buf_2
XIB vddd 0 pin in input_buffer

XLS vddd vdda_ls 0 in out outb level_shifter

* next stage, a switch driver with its master open and its reset released
XDRV vdda 0 voff vdda 0 out outb swp swn switch_driver

.control
set num_threads=1
save pin in out outb voff vddls#branch
tran 5p 22n

meas tran t_pin_rise when v(pin)=0.54 rise=1
meas tran t_in_rise when v(in)=0.54 rise=1
meas tran t_out_rise when v(out)=1.8 rise=1
meas tran t_pin_fall when v(pin)=0.54 fall=1
meas tran t_in_fall when v(in)=0.54 fall=1
meas tran t_out_fall when v(out)=1.8 fall=1
let rise_ns = (t_out_rise-t_in_rise)*1e9
let fall_ns = (t_out_fall-t_in_fall)*1e9
let buffer_rise_ns = (t_in_rise-t_pin_rise)*1e9
let buffer_fall_ns = (t_in_fall-t_pin_fall)*1e9

* how far the buffer lets IN rise while it sinks the fight, as OUT crosses mid-rail
meas tran in_at_flip find v(in) when v(out)=1.8 fall=1
let in_flip_mv = in_at_flip*1e3

* levels and the shifter's own supply current once each state has settled
meas tran out_high_v find v(out) at=11.5n
meas tran outb_high_v find v(outb) at=21.5n
meas tran out_low_v find v(out) at=21.5n
meas tran outb_low_v find v(outb) at=11.5n
meas tran i_high avg i(vddls) from=10n to=11.9n
meas tran i_low avg i(vddls) from=20n to=21.9n
meas tran voff_v avg v(voff) from=1n to=21.9n
let static_na = max(abs(i_high), abs(i_low))*1e9
let flips = (out_high_v gt 3.4) * (outb_low_v lt 0.2) * (out_low_v lt 0.2) * (outb_high_v gt 3.4)

echo "flips = $&flips"
echo "rise_ns = $&rise_ns"
echo "fall_ns = $&fall_ns"
echo "buffer_rise_ns = $&buffer_rise_ns"
echo "buffer_fall_ns = $&buffer_fall_ns"
echo "in_flip_mv = $&in_flip_mv"
echo "static_na = $&static_na"
echo "voff_v = $&voff_v"
rusage time
.endc
.end
