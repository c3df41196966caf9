* Moolark channel: the analog level and the calibration logic, hand-written

.subckt moolark_channel VDD VSS IN OUT IREF CLK EN DONE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
xanalog VDD VSS IN OUT IREF EN CLK CAL CMP_EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DEC vref moolark_analog
xlogic VDD VSS CLK EN DEC CAL CMP_EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DONE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ moolark_logic
.ends

* The SAR controller (rtl/moolark_cal.sv) runs in Verilator through d_cosim. Its library is built by `make cosim`,
* and $ROOT is replaced by the project's root before ngspice reads this file.
.subckt moolark_logic VDD VSS CLK EN DEC CAL CMP_EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DONE TRIM0 TRIM1 TRIM2
+ TRIM3 TRIM4 TRIM5

* clock and enable buffers
xclk clk_buf CLK VDD VSS sg13g2_buf_1
xen en_buf EN VDD VSS sg13g2_buf_1

* d_cosim fills in_bus from the first bridge bit down: {cmp, en, clk} and {done, cmp_en, cal, code[5:0]}
adc_in [DEC en_buf clk_buf] [cmp_d en_d clk_d] logic_in
acal [cmp_d en_d clk_d] [done_d cmp_en_d cal_d code5_d code4_d code3_d code2_d code1_d code0_d] logic_cal
adc_out [done_d cmp_en_d cal_d code5_d code4_d code3_d code2_d code1_d code0_d]
+ [done_a CMP_EN CAL CODE5 CODE4 CODE3 CODE2 CODE1 CODE0] logic_out

* Bridge edges are set to those of a kit cell, since XSPICE's default is 1 ns.
.model logic_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p)
.model logic_cal d_cosim(simulation="$ROOT/build/cosim/moolark_cal.so" delay=100p)
.model logic_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p input_load=1e-15)

* pin drivers
xdone DONE done_a VDD VSS sg13g2_buf_1
xtrim0 TRIM0 CODE0 VDD VSS sg13g2_buf_1
xtrim1 TRIM1 CODE1 VDD VSS sg13g2_buf_1
xtrim2 TRIM2 CODE2 VDD VSS sg13g2_buf_1
xtrim3 TRIM3 CODE3 VDD VSS sg13g2_buf_1
xtrim4 TRIM4 CODE4 VDD VSS sg13g2_buf_1
xtrim5 TRIM5 CODE5 VDD VSS sg13g2_buf_1
.ends
