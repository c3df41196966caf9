moolark inversion: inversion coefficient of the CSA's two input devices at the trimmed operating point
.param cdet=1p
.include spice/moolark_analog.spice
.include benches/sensor.spice
.include benches/analog_drive.spice

* copies of the input devices, size and bulk as in moolark_csa, held at the channel's own terminal voltages
* (tests/test_inversion_bench.py checks them against the schematic)
xcopyn copyn_d copyn_g 0 0 sg13_lv_nmos w=200u l=0.13u ng=100
vcopyn_d copyn_d 0 0
vcopyn_g copyn_g 0 0
xcopyp copyp_d copyp_g copyp_s copyp_s sg13_lv_pmos w=4u l=0.13u ng=1
vcopyp_s copyp_s 0 0
vcopyp_d copyp_d 0 0
vcopyp_sg copyp_s copyp_g 0

.control
source benches/trim_search.ctl
op

* operating point, switches open
let vg_n = v(in)
let vd_n = v(xa.xcsa.nd)
let vs_p = v(xa.vs)
let vg_p = v(xa.xcsa.pg)
let vd_p = v(xa.xcsa.pd)
let vsg_p = vs_p - vg_p
let vsd_p = vs_p - vd_p
echo "vgs_nmos_v = $&vg_n"
echo "vds_nmos_v = $&vd_n"
echo "vsg_pmos_v = $&vsg_p"
echo "vsd_pmos_v = $&vsd_p"
alter vcopyn_d dc = $&vd_n
alter vcopyp_s dc = $&vs_p
alter vcopyp_d dc = $&vd_p

* the sweeps below make new plots, so the bias points go along as variables
set vgs_n = "$&vg_n"
set vsg_p = "$&vsg_p"

* gm/ID is d ln(ID)/dVGS; its peak over the sweep is the device's subthreshold maximum, and the EKV
* interpolation gm/ID = max * 2/(1 + sqrt(1 + 4 IC)) turns the ratio into the inversion coefficient
dc vcopyn_g 0 0.8 1m
let id = -i(vcopyn_d)
let gmid = deriv(ln(id))
let gmid_max = maximum(gmid)
meas dc id_at_n find id at=$vgs_n
meas dc gmid_at_n find gmid at=$vgs_n
let id_nmos_ua = id_at_n * 1e6
let ratio = gmid_at_n / gmid_max
let ic_nmos = ((2/ratio - 1)^2 - 1) / 4
echo "id_nmos_ua = $&id_nmos_ua"
echo "gmid_nmos = $&gmid_at_n"
echo "gmid_max_nmos = $&gmid_max"
echo "ic_nmos = $&ic_nmos"

dc vcopyp_sg 0 0.8 1m
let id = i(vcopyp_d)
let gmid = deriv(ln(id))
let gmid_max = maximum(gmid)
meas dc id_at_p find id at=$vsg_p
meas dc gmid_at_p find gmid at=$vsg_p
let id_pmos_ua = id_at_p * 1e6
let ratio = gmid_at_p / gmid_max
let ic_pmos = ((2/ratio - 1)^2 - 1) / 4
echo "id_pmos_ua = $&id_pmos_ua"
echo "gmid_pmos = $&gmid_at_p"
echo "gmid_max_pmos = $&gmid_max"
echo "ic_pmos = $&ic_pmos"
.endc
.end
