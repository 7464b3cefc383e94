* daptrim bias loop, Tian probe at the follower gate
.include $ROOT/cells/current_array.spice
.include $ROOT/cells/voff_buffer.spice

* supplies and reference
VDD vdd_in 0 {vdd}
RDD vdd_in vdda 0.2
VSS vss_in 0 0
RSS vss_in vssa 0.2
VCORE vdda vdda_core 0
VREFIN vref_in 0 1.2
RREF vref_in vref 1k

* bias core, trim code 16
XCORE vdda_core vssa vref vdda vdda vssa vssa vssa vssa drive gate vbp vbc outp outn bias_core

* array at code 255, off gates on VOFF from its own buffer
XVOFF vdda vssa vbp vdda voff voff_buffer
XARRAY vdda vssa vbp vbc vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa voff voff voff voff voff voff voff voff voff voff voff voff voff voff voff vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa vssa voff voff voff voff voff voff voff voff voff voff voff voff voff voff voff
+ outp outn current_array
* estimated wiring of the bias lines from the core to the array
CWBP vbp vssa 200f
CWBC vbc vssa 200f
COP outp vssa 2p
CON outn vssa 2p
CNP outp vssa 0.5p
CNN outn vssa 0.5p

* Tian probe between the op-amp output and the follower gate
VPROBE gate drive dc 0 ac 1
IPROBE 0 drive dc 0 ac 0

* Starting guesses near the balanced point, with VBP and VBC set from the supply. Without
* them the operating point stalled in a singular step in a resistor string.
.nodeset v(drive)=2.35 v(gate)=2.35 v(xcore.rbtop)=1.2 v(voff)=1.3
.nodeset v(vbp)={vdd-1.1} v(vbc)={vdd-1.7} v(outp)=0.4 v(outn)=0

* one resistor unit, to read IB from the RB voltage
VRU ru_in 0 1
XRU ru_in 0 0 rppd w=4u l=7.445u

* KLU: the operating point of the array and core solves in a tenth of the time, and the
* positive-feedback solve of a swapped op-amp ends in seconds instead of running out of time
.option reltol=1e-4 klu
.control
set num_threads=1
save vdda vssa vbp vbc voff outp outn drive gate xcore.rbtop i(vcore) i(vru) i(vprobe)
op
let vsupply = v(vdda) - v(vssa)
let drive_v = v(drive) - v(vssa)
let ib = (v(xcore.rbtop) - v(vssa)) * (-i(vru)) / 17
let ib_ua = ib * 1e6
let vbp_v = v(vbp) - v(vssa)
let vbc_v = v(vbc) - v(vssa)
let voff_v = v(voff) - v(vssa)
let core_ma = i(vcore) * 1e3
let vdiff_v = v(outp) - v(outn)
let opamp_out_v = drive_v
let range_ok = 0
if (drive_v > 0.2) & (drive_v < vsupply - 0.2)
  let range_ok = 1
end
set range_ok = "$&range_ok"
set ib_ua = "$&ib_ua"
set vbp_v = "$&vbp_v"
set vbc_v = "$&vbc_v"
set voff_v = "$&voff_v"
set opamp_out_v = "$&opamp_out_v"
set core_ma = "$&core_ma"
set vdiff_v = "$&vdiff_v"

ac dec 20 1 10g
alter @vprobe[acmag]=0
alter @iprobe[acmag]=1
ac dec 20 1 10g

let tv = -ac1.v(drive) / ac1.v(gate)
let ti = (1 + ac2.i(vprobe)) / (-ac2.i(vprobe))
let t = (tv * ti - 1) / (tv + ti + 2)
let tdb = db(t)
let tph = 180 / pi * cph(t)
* the return ratio for the datasheet's plot
set wr_singlescale
set wr_vecnames
wrdata loop_return.dat tdb tph
let re0 = real(t[0])
let dc_gain_db = tdb[0]
let sign_ok = 0
if re0 > 0
  let sign_ok = 1
end
let loop_sign_ok = sign_ok * $range_ok
echo "loop_sign_ok = $&loop_sign_ok"

* A latched loop never reaches 0 dB, so the crossover is only measured when it exists.
let ugf_mhz = 0
if dc_gain_db > 0
  meas ac ugf_hz when tdb=0 cross=last
  meas ac ph_ugf find tph at=ugf_hz
  let ugf_mhz = ugf_hz / 1e6
  if loop_sign_ok > 0
    let pm_deg = 180 + ph_ugf
    echo "pm_deg = $&pm_deg"
  end
end
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "ib_ua = $ib_ua"
echo "vbp_v = $vbp_v"
echo "vbc_v = $vbc_v"
echo "voff_v = $voff_v"
echo "opamp_out_v = $opamp_out_v"
echo "core_ma = $core_ma"
echo "vdiff_v = $vdiff_v"
.endc
.end
