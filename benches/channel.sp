moolark channel: enable, calibration by the logic, 2 fC hit, power and shared-node error
.param cdet=1p
.param qin=2f tq=30u
.csparam tq={tq}
.include spice/moolark_analog.spice
.include spice/moolark_channel.spice
.include benches/sensor.spice

* supplies ramp up over 1 us, so that the operating point is the trivial one with everything off
vdd vdd 0 pwl(0 0 1u {vdd})

* reference current from its own bench supply, so that VDD carries only the channel
vref_supply vref_supply 0 pwl(0 0 1u {vdd})
iref vref_supply iref 2u
rref vref_supply iref 10meg

* enable between clock edges, then 24 clock cycles; the clock stops so that the tail runs in long steps
ven en_s 0 pwl(0 0 2.3u 0 2.302u {vdd})
ren en_s en 1k
vclk clk_s 0 pulse(0 {vdd} 1u 2n 2n 498n 1u 24)
rclk clk_s clk 1k

xchannel vdd 0 in out iref clk en done trim0 trim1 trim2 trim3 trim4 trim5 moolark_channel
xsensor in 0 moolark_sensor
iq in 0 pwl(0 0 {tq} 0 {tq+0.5n} {qin/4.5n} {tq+4.5n} {qin/4.5n} {tq+5n} 0)

* loads
cload out 0 0.5p
cdone done 0 10f
ctrim0 trim0 0 10f
ctrim1 trim1 0 10f
ctrim2 trim2 0 10f
ctrim3 trim3 0 10f
ctrim4 trim4 0 10f
ctrim5 trim5 0 10f

.control
* the pseudo-resistor settles over milliseconds, so the run goes on 4 ms; steps of at most 1 us keep
* that affordable, with the breakpoints of the clock and the hit setting the fine steps
tran 1u 4m 0 1u
let half = v(vdd)[length(v(vdd)) - 1] / 2

meas tran t_en when v(en)=half rise=1
meas tran t_done when v(done)=half rise=1
meas tran t_first_clk when v(clk)=half rise=1
let cal_cycles = floor((t_done - t_first_clk) / 1u) - floor((t_en - t_first_clk) / 1u)
echo "cal_cycles = $&cal_cycles"

* comparator clock edges after done
let cmp_high = v(xchannel.xanalog.cmp_clk) gt half
let times = time
let edges_after = 0
let index = 0
let high_now = 0
let high_before = 0
while index < length(times)
  let high_now = cmp_high[index]
  if times[index] > t_done
    if high_now > high_before
      let edges_after = edges_after + 1
    end
  end
  let high_before = high_now
  let index = index + 1
end
echo "cmp_edges_after_done = $&edges_after"

* trim code on the pins
meas tran trim_bit0 find v(trim0) at=20u
meas tran trim_bit1 find v(trim1) at=20u
meas tran trim_bit2 find v(trim2) at=20u
meas tran trim_bit3 find v(trim3) at=20u
meas tran trim_bit4 find v(trim4) at=20u
meas tran trim_bit5 find v(trim5) at=20u
let trim_code = (trim_bit0 gt half) + 2*(trim_bit1 gt half) + 4*(trim_bit2 gt half) + 8*(trim_bit3 gt half) + 16*(trim_bit4 gt half) + 32*(trim_bit5 gt half)
echo "trim_code = $&trim_code"

* shared node: just after done, and settled with the switches open
let vs_error = v(xchannel.xanalog.vs) - v(xchannel.xanalog.vtarget)
let t_after = t_done + 0.5u
meas tran vs_err_done find vs_error at=t_after
meas tran vs_err_settled find vs_error at=4m
let vs_err_mv = 1000 * max(abs(vs_err_done), abs(vs_err_settled))
let vs_err_done_mv = 1000 * vs_err_done
let vs_err_settled_mv = 1000 * vs_err_settled
echo "vs_err_done_mv = $&vs_err_done_mv"
echo "vs_err_settled_mv = $&vs_err_settled_mv"
echo "vs_err_mv = $&vs_err_mv"
let gate_offset = v(xchannel.xanalog.xcsa.pg) - v(xchannel.xanalog.vdac)
meas tran vgate_vdac find gate_offset at=4m
let vgate_vdac_mv = 1000 * vgate_vdac
echo "vgate_vdac_mv = $&vgate_vdac_mv"

* CSA output over the tail: the reset gate must hold it inside its headroom long after done
meas tran csa_out_done find v(xchannel.xanalog.csa_out) at=t_after
meas tran csa_out_max max v(xchannel.xanalog.csa_out) from=t_after to=4m
meas tran csa_out_end find v(xchannel.xanalog.csa_out) at=4m

* supply power after calibration, before the hit
let supply_power = -v(vdd) * i(vdd)
meas tran power_avg avg supply_power from=20u to=29u
let power_uw = power_avg * 1e6
echo "power_uw = $&power_uw"

* 2 fC pulse on OUT, from the baseline just before it and from the settled baseline at the end of the run,
* which is what a fixed threshold sees when the hit comes early (tq moved by --at)
let t_hit = tq
let t_base_from = t_hit - 2u
let t_base_to = t_hit - 0.1u
let t_peak_to = t_hit + 2u
meas tran out_base avg v(out) from=t_base_from to=t_base_to
meas tran out_low min v(out) from=t_hit to=t_peak_to
meas tran out_settled avg v(out) from=3.9m to=4m
let peak_2fc_mv = 1000 * (out_base - out_low)
let peak_settled_mv = 1000 * (out_settled - out_low)
echo "peak_2fc_mv = $&peak_2fc_mv"
echo "peak_settled_mv = $&peak_settled_mv"

* baseline after done, against the settled one just before the hit; ready once it stays within 1% of the peak
let t_1us = t_done + 1u
let t_5us = t_done + 5u
meas tran out_1us find v(out) at=t_1us
meas tran out_5us find v(out) at=t_5us
let baseline_1us_mv = 1000 * (out_1us - out_base)
let baseline_5us_mv = 1000 * (out_5us - out_base)
let baseline_1us_pct = 100 * baseline_1us_mv / peak_2fc_mv
let baseline_5us_pct = 100 * baseline_5us_mv / peak_2fc_mv
echo "baseline_1us_mv = $&baseline_1us_mv"
echo "baseline_5us_mv = $&baseline_5us_mv"
echo "baseline_1us_pct = $&baseline_1us_pct"
echo "baseline_5us_pct = $&baseline_5us_pct"
let outside = abs(v(out) - out_base) gt (peak_2fc_mv / 1e5)
let t_last_out = t_done
let index = 0
while index < length(times)
  if times[index] > t_done
    if times[index] < t_base_to
      if outside[index]
        let t_last_out = times[index]
      end
    end
  end
  let index = index + 1
end
let ready_us = (t_last_out - t_done) * 1e6
echo "ready_us = $&ready_us"

* calibration traces for the plots
let trim_trace = (v(trim0) gt half) + 2*(v(trim1) gt half) + 4*(v(trim2) gt half) + 8*(v(trim3) gt half) + 16*(v(trim4) gt half) + 32*(v(trim5) gt half)
wrdata calibration.txt v(xchannel.xanalog.vs) v(xchannel.xanalog.vtarget) trim_trace v(done) v(en)
.endc
.end
