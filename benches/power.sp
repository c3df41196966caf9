moolark power: supply of each block after calibration, comparator clock stopped
.param cdet=1p
.param cal=1 c0=0 c1=0 c2=0 c3=0 c4=0 c5=1
.include benches/sensor.spice

* the analog level again, with one supply pin a block
.subckt power_core VDD_CSA VDD_SHAPER VDD_BIAS VDD_DAC VDD_CMP VDD_GATES VSS IN OUT IREF EN CLK CAL CMP_EN
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DEC
xenbuf en_b EN VDD_GATES VSS sg13g2_buf_1
xeninv en_n en_b VDD_GATES VSS sg13g2_inv_1
xcalbuf cal_b CAL VDD_GATES VSS sg13g2_buf_1
xcalinv cal_n cal_b VDD_GATES VSS sg13g2_inv_1
xcmpclk cmp_clk CLK CMP_EN VDD_GATES VSS sg13g2_and2_1
xcode0 b0 CODE0 VDD_GATES VSS sg13g2_buf_1
xcode1 b1 CODE1 VDD_GATES VSS sg13g2_buf_1
xcode2 b2 CODE2 VDD_GATES VSS sg13g2_buf_1
xcode3 b3 CODE3 VDD_GATES VSS sg13g2_buf_1
xcode4 b4 CODE4 VDD_GATES VSS sg13g2_buf_1
xcode5 b5 CODE5 VDD_GATES VSS sg13g2_buf_1
xdecbuf DEC cmp_out VDD_GATES VSS sg13g2_buf_1
xcmpclr cmp_clr CMP_EN VDD_GATES VSS sg13g2_inv_1
xbias VDD_BIAS VSS IREF en_b en_n ibcsa vcasn vcasp ipr vpr irst ibsh vref idac vtarget cal_b cal_n moolark_bias
xcsa VDD_CSA VSS IN csa_out csa_out vs vdac ibcsa vcasn vcasp ipr vpr irst cal_b cal_n moolark_csa
xshaper VDD_SHAPER VSS csa_out OUT OUT vref ibsh cal_b cal_n moolark_shaper
xcdec vs VSS cap_cmim w=57.7e-6 l=57.7e-6 m=1
xdac VDD_DAC VSS idac b0 b1 b2 b3 b4 b5 vdac moolark_dac
xcmp VDD_CMP VSS vs vtarget cmp_clk cmp_out cmp_clr moolark_cmp
.ends

vdd_csa vdd_csa 0 {vdd}
vdd_shaper vdd_shaper 0 {vdd}
vdd_bias vdd_bias 0 {vdd}
vdd_dac vdd_dac 0 {vdd}
vdd_cmp vdd_cmp 0 {vdd}
vdd_gates vdd_gates 0 {vdd}

* reference current from its own bench supply, as in the channel bench
vdd_ref vdd_ref 0 {vdd}
iref vdd_ref iref 2u
rref vdd_ref iref 10meg

* digital inputs through 1 kOhm; the clock stays low and CMP_EN low, so CLR holds the comparator's latch
ven en_s 0 {vdd}
ren en_s en 1k
vclk clk_s 0 0
rclk clk_s clk 1k
vcmpen cmpen_s 0 0
rcmpen cmpen_s cmp_en 1k
vcal cal_s 0 {cal*vdd}
rcal cal_s cal 1k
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

xa vdd_csa vdd_shaper vdd_bias vdd_dac vdd_cmp vdd_gates 0 in out iref en clk cal cmp_en code0 code1 code2 code3
+ code4 code5 dec power_core
xsensor in 0 moolark_sensor
cload out 0 0.5p

.control
set drive_comparator
source benches/trim_search.ctl

* operating point at the code found, switches open, then a short transient for the settled supplies
op
let op_total = -(i(vdd_csa) + i(vdd_shaper) + i(vdd_bias) + i(vdd_dac) + i(vdd_cmp) + i(vdd_gates))
let op_total_uw = op_total * v(vdd_csa) * 1e6
echo "power_total_op_uw = $&op_total_uw"

tran 10n 10u 0 50n
foreach block csa shaper bias dac cmp gates
  let supply = -v(vdd_{$block}) * i(vdd_{$block})
  meas tran power_{$block} avg supply from=5u to=10u
  let block_uw = power_{$block} * 1e6
  echo "power_{$block}_uw = $&block_uw"
end
let total = -v(vdd_csa) * (i(vdd_csa) + i(vdd_shaper) + i(vdd_bias) + i(vdd_dac) + i(vdd_cmp) + i(vdd_gates))
meas tran power_total avg total from=5u to=10u
let total_uw = power_total * 1e6
echo "power_total_uw = $&total_uw"
let reference = -v(vdd_ref) * i(vdd_ref)
meas tran power_reference avg reference from=5u to=10u
let reference_uw = power_reference * 1e6
echo "power_reference_uw = $&reference_uw"
.endc
.end
