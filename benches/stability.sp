moolark stability: CSA loop gain by double injection at the feedback pin, shaper loop gain
.param cdet=1p
.param cal=1 c0=0 c1=0 c2=0 c3=0 c4=0 c5=1
.param csa_v=0 csa_i=0 shaper_v=0 shaper_i=0
.include benches/sensor.spice

* the analog level again, with the CSA feedback pin brought out to the probe
.subckt stability_core VDD VSS IN OUT IREF CALIN CALNIN C0 C1 C2 C3 C4 C5 CSA_R CSA_L SHAPER_R
xbias VDD VSS IREF VDD VSS ibcsa vcasn vcasp ipr vpr irst ibsh vref idac vtarget CALIN CALNIN moolark_bias
xcsa VDD VSS IN CSA_L CSA_R vs vdac ibcsa vcasn vcasp ipr vpr irst CALIN CALNIN moolark_csa
xshaper VDD VSS CSA_L OUT SHAPER_R vref ibsh CALIN CALNIN moolark_shaper
xcdec vs VSS cap_cmim w=57.7e-6 l=57.7e-6 m=1
xdac VDD VSS idac C0 C1 C2 C3 C4 C5 vdac moolark_dac
.ends

vdd vdd 0 {vdd}
iref vdd iref 2u
rref vdd iref 10meg
vcal cal_s 0 {cal*vdd}
rcal cal_s cal 1k
vcaln caln_s 0 {(1-cal)*vdd}
rcaln caln_s cal_n 1k
vc0 c0_s 0 {c0*vdd}
rc0 c0_s code0 1k
vc1 c1_s 0 {c1*vdd}
rc1 c1_s code1 1k
vc2 c2_s 0 {c2*vdd}
rc2 c2_s code2 1k
vc3 c3_s 0 {c3*vdd}
rc3 c3_s code3 1k
vc4 c4_s 0 {c4*vdd}
rc4 c4_s code4 1k
vc5 c5_s 0 {c5*vdd}
rc5 c5_s code5 1k

xa vdd 0 in out iref cal cal_n code0 code1 code2 code3 code4 code5 csa_r csa_l shaper_r stability_core
xsensor in 0 moolark_sensor
cload out 0 0.5p

* double injection at each loop: series voltage from the amplifier output to its feedback network,
* shunt current into the network side
vprobe_csa csa_r csa_l dc 0 ac {csa_v}
iprobe_csa 0 csa_r dc 0 ac {csa_i}
vprobe_shaper shaper_r out dc 0 ac {shaper_v}
iprobe_shaper 0 shaper_r dc 0 ac {shaper_i}

.control
source benches/trim_search.ctl
op

set probe_node = csa_r
set probe_source = vprobe_csa
set voltage_param = csa_v
set current_param = csa_i
set gain_label = loop_gain_1k_db_csa
set gain_1m_label = loop_gain_1m_db_csa
set ugf_label = ugf_csa_mhz
set margin_label = pm_csa_deg
source benches/loop_gain.ctl

set probe_node = shaper_r
set probe_source = vprobe_shaper
set voltage_param = shaper_v
set current_param = shaper_i
set gain_label = loop_gain_1k_db_shaper
set gain_1m_label = loop_gain_1m_db_shaper
set ugf_label = ugf_shaper_mhz
set margin_label = pm_shaper_deg
source benches/loop_gain.ctl
.endc
.end
