* Calibration logic through d_cosim, with a behavioural stand-in for the analog level
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/netlist/moolark_cmp.spice
.include $ROOT/spice/moolark_channel.spice

.param vdd=1.2 target=0.85 lsb=4m
.option method=gear reltol=1e-4 chgtol=1e-16
.temp 27

vdd vdd 0 {vdd}

* CLK at 1 MHz, EN rising 0.2 us before a rising CLK edge, then again 0.3 us after one
vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_src CLK 1k
ven en_src 0 pwl(0 0 2.3u 0 2.302u {vdd} 15u {vdd} 15.002u 0 17.8u 0 17.802u {vdd})
ren en_src EN 1k

xlogic vdd 0 CLK EN DEC CAL CMP_EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DONE TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
+ moolark_logic
cdone DONE 0 5f
ctrim0 TRIM0 0 5f
ctrim1 TRIM1 0 5f
ctrim2 TRIM2 0 5f
ctrim3 TRIM3 0 5f
ctrim4 TRIM4 0 5f
ctrim5 TRIM5 0 5f

* stand-in for moolark_analog: VS falls one LSB a code step from 1.0 V, against a fixed target
bcode code 0 v = 32*(v(CODE5) > {vdd/2} ? 1 : 0) + 16*(v(CODE4) > {vdd/2} ? 1 : 0) + 8*(v(CODE3) > {vdd/2} ? 1 : 0)
+ + 4*(v(CODE2) > {vdd/2} ? 1 : 0) + 2*(v(CODE1) > {vdd/2} ? 1 : 0) + (v(CODE0) > {vdd/2} ? 1 : 0)
bvs vs_src 0 v = 1.0 - lsb*v(code)
rvs vs_src VS 5k
cvs VS 0 20p
vtarget target_src 0 {target}
rtarget target_src TARGET 90k
ctarget TARGET 0 1p

* the comparator path as in moolark_analog
xand cmp_clk CLK CMP_EN vdd 0 sg13g2_and2_1
xclr cmp_clr CMP_EN vdd 0 sg13g2_inv_1
xcmp vdd 0 VS TARGET cmp_clk cmp_out cmp_clr moolark_cmp
xdec DEC cmp_out vdd 0 sg13g2_buf_1

.control
tran 5n 32u
let level = v(vdd)[0] / 2
set half = "$&level"

meas tran en_first when v(EN)=$half rise=1
meas tran en_second when v(EN)=$half rise=2
meas tran done_first when v(DONE)=$half rise=1
meas tran done_second when v(DONE)=$half rise=2
let smoke_cycles_first = (done_first - en_first) / 1u
let smoke_cycles_second = (done_second - en_second) / 1u

* trim code read from the pins 1 us after done
let sample_first = done_first + 1u
let sample_second = done_second + 1u
let weight = 1
let smoke_code_first = 0
let smoke_code_second = 0
foreach pin TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5
  meas tran bit_first find v($pin) at=$&sample_first
  meas tran bit_second find v($pin) at=$&sample_second
  let smoke_code_first = smoke_code_first + weight * (bit_first gt $half)
  let smoke_code_second = smoke_code_second + weight * (bit_second gt $half)
  let weight = weight * 2
end

* comparator clock edges in each calibration, and after each done
let high = v(cmp_clk) gt $half
let smoke_edges_first = 0
let smoke_edges_second = 0
let smoke_edges_after_done = 0
let count = length(time)
let index = 1
while index lt count
  if high[index] gt high[index - 1]
    let moment = time[index]
    if moment lt en_second
      let smoke_edges_first = smoke_edges_first + 1
    else
      let smoke_edges_second = smoke_edges_second + 1
    end
    if (moment gt done_first) and (moment lt en_second)
      let smoke_edges_after_done = smoke_edges_after_done + 1
    end
    if moment gt done_second
      let smoke_edges_after_done = smoke_edges_after_done + 1
    end
  end
  let index = index + 1
end

meas tran vs_final find v(VS) at=29u
meas tran target_final find v(TARGET) at=29u
let smoke_vs_above_target_mv = (vs_final - target_final) * 1e3
print smoke_cycles_first smoke_cycles_second smoke_code_first smoke_code_second
print smoke_edges_first smoke_edges_second smoke_edges_after_done smoke_vs_above_target_mv
.endc
.end
