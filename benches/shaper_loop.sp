moolark_shaper loop gain, operating point and 2 fC pulse

.param vstep=0.04

* separate supplies, so that i(vdd) + i(vbias) is the shaper's own current
Vdd vdd 0 {vdd}
Vbias vdd_bias 0 {vdd}
Vdiv vdd_div 0 {vdd}
Ibias vdd_bias ibias 2u
Rbias vdd_bias ibias 10meg

* VREF at 0.458 VDD from an rppd divider of about 300 kOhm, with 1 pF like the bias
XRtop vdd_div vref 0 rppd w=0.5e-6 l=1264.7e-6 m=1 b=0
XRbot vref 0 0 rppd w=0.5e-6 l=1070.1e-6 m=1 b=0
XCref vref 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

* CSA output stand-in, a 2 fC step (40 mV) from 0.44 V with a 10 ns edge through 20 kOhm
Vin src 0 pwl(0 0.44 100n 0.44 110n {0.44+vstep})
Rsrc src in 20k

Xdut vdd 0 in out vref ibias moolark_shaper
Cload out 0 0.5p

* current half of the loop probe, with Vloop in the cell as the voltage half
Iloop 0 out dc 0 ac 0

.control
save v(out) v(xdut.ota) v.xdut.vloop#branch vdd#branch vbias#branch

op
let out_dc = v(out)
let idd_ua = -(i(vdd) + i(vbias))*1e6
echo "out_dc_v = $&out_dc"
echo "idd_shaper_ua = $&idd_ua"

* Tian's method: voltage injection, then current injection
alter @v.xdut.vloop[acmag]=1
ac dec 40 1k 1g
let tv = -v(xdut.ota)/v(out)
set vplot = $curplot
alter @v.xdut.vloop[acmag]=0
alter @iloop[acmag]=1
ac dec 40 1k 1g
let ip = v.xdut.vloop#branch
let ti = ip/(1 - ip)
let tloop = ({$vplot}.tv*ti - 1)/({$vplot}.tv + ti + 2)
let tloop_db = db(tloop)
let tloop_deg = 180/pi*cph(tloop)
meas ac ugf when tloop_db=0
meas ac phase_ugf find tloop_deg when tloop_db=0
let pm = 180 + phase_ugf
let ugf_mhz = ugf/1e6
echo "pm_shaper_deg = $&pm"
echo "ugf_shaper_mhz = $&ugf_mhz"

tran 0.5n 1.5u 0 0.5n
meas tran base find v(out) at=99n
meas tran bottom min v(out) from=100n to=1.5u
meas tran t_bottom min_at v(out) from=100n to=1.5u
let peak = (base - bottom)*1e3
let tpeak = (t_bottom - 100n)*1e9
echo "peak_mv = $&peak"
echo "tpeak_ns = $&tpeak"
.endc

.end
