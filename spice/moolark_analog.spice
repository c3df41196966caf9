* moolark_analog: analog leaves, shared-node decoupling and the kit gates between them

* VREF is a pin for the discriminator of the column, which must draw no current from it
.subckt moolark_analog VDD VSS IN OUT IREF EN CLK CAL CMP_EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DEC VREF

* enable and calibration controls
xenbuf en_b EN VDD VSS sg13g2_buf_1
xeninv en_n en_b VDD VSS sg13g2_inv_1
xcalbuf cal_b CAL VDD VSS sg13g2_buf_1
xcalinv cal_n cal_b VDD VSS sg13g2_inv_1

* comparator clock, gated so it stops after calibration
xcmpclk cmp_clk CLK CMP_EN VDD VSS sg13g2_and2_1

* trim code to the DAC
xcode0 b0 CODE0 VDD VSS sg13g2_buf_1
xcode1 b1 CODE1 VDD VSS sg13g2_buf_1
xcode2 b2 CODE2 VDD VSS sg13g2_buf_1
xcode3 b3 CODE3 VDD VSS sg13g2_buf_1
xcode4 b4 CODE4 VDD VSS sg13g2_buf_1
xcode5 b5 CODE5 VDD VSS sg13g2_buf_1

* decision back to the logic
xdecbuf DEC cmp_out VDD VSS sg13g2_buf_1

* bias
xbias VDD VSS IREF en_b en_n ibcsa vcasn vcasp ipr vpr irst ibsh VREF idac vtarget cal_b cal_n moolark_bias

* amplifier and shaper
xcsa VDD VSS IN csa_out csa_out vs vdac ibcsa vcasn vcasp ipr vpr irst cal_b cal_n moolark_csa
xshaper VDD VSS csa_out OUT OUT VREF ibsh cal_b cal_n moolark_shaper

* shared-node decoupling, 5 pF; the pMOS path's noise reaches the output through this capacitor,
* so it is no larger than comparator kickback needs
xcdec vs VSS cap_cmim w=57.7e-6 l=57.7e-6 m=1

* trim loop
xdac VDD VSS idac b0 b1 b2 b3 b4 b5 vdac moolark_dac
xcmpclr cmp_clr CMP_EN VDD VSS sg13g2_inv_1
xcmp VDD VSS vs vtarget cmp_clk cmp_out cmp_clr moolark_cmp

.ends
