moolark_shaper loop gain, operating point and 2 fC pulse

.param vstep=0.04
.param shaper_v=0 shaper_i=0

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

Xdut vdd 0 in out fb vref ibias 0 vdd moolark_shaper
Cload out 0 0.5p

* double injection between the OTA output and the feedback network
vprobe fb out dc 0 ac {shaper_v}
iprobe 0 fb dc 0 ac {shaper_i}

.control
op
let out_dc = v(out)
let idd_ua = -(i(vdd) + i(vbias))*1e6
echo "out_dc_v = $&out_dc"
echo "idd_shaper_ua = $&idd_ua"

set probe_node = fb
set probe_source = vprobe
set voltage_param = shaper_v
set current_param = shaper_i
set gain_label = loop_gain_1k_db_shaper
set gain_1m_label = loop_gain_1m_db_shaper
set ugf_label = ugf_shaper_mhz
set margin_label = pm_shaper_deg
source benches/loop_gain.ctl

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
