moolark_cmp offset, overdrive and decision delay
.param vcm_low=0.85

* Charges are kept to 0.1 fC: at the default 10 fC the integration error on the 1 pF held gates
* reached a few mV and inverted decisions at 1 mV.
.option chgtol=1e-16

* supplies, the comparator on its own source so that its current can be read
vdd vdd 0 {vdd}
vddc vdd_cmp 0 {vdd}

* CLK through the kit AND gate as in the channel; the gate's other input stops it after the overdrive steps
vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
rclk clk_src clk_in 1k
cclk clk_in 0 5f  $ wire to the gate input
ven en_src 0 pwl(0 {vdd} 8.2u {vdd} 8.202u 0)
ven_on en_on 0 1
ben en_mix 0 v = v(en_on) > 0.5 ? v(vdd) : v(en_src)
ren en_mix en_in 1k
xand cmp_clk clk_in en_in vdd 0 sg13g2_and2_1

* inputs: common mode, plus a scaled unit ramp for the trip points or a 1 mV square wave about the trip point
vcm cm 0 {vcm_low}
vramp_on ramp_on 0 1
vshift shift 0 0
vspan ramp_span 0 10m
vramp ramp 0 pwl(0 -1 1u -1 26u 1 27u 1 52u -1)
vsquare square 0 pwl(0 -1m 1u -1m 1.002u 1m 2u 1m 2.002u -1m 3u -1m 3.002u 1m 4u 1m 4.002u -1m 5u -1m
+ 5.002u 1m 6u 1m 6.002u -1m 7u -1m 7.002u 1m 8u 1m 8.002u -1m)
binp inp_src 0 v = v(cm) + v(shift) + (v(ramp_on) > 0.5 ? v(ramp_span) * v(ramp) : v(square))

* source impedances: VS with its decoupling, and the target with its 1 pF
rinp inp_src inp 5k
cinp inp 0 5p
rinn cm inn 90k
cinn inn 0 1p

* CLR as in the channel: the latch is held while the clock is gated off
xclr clr en_in vdd 0 sg13g2_inv_1
xcmp vdd_cmp 0 inp inn cmp_clk outp clr moolark_cmp
xbuf dec outp vdd 0 sg13g2_buf_1
xload dec_b dec vdd 0 sg13g2_inv_1

.control
set worst_delay = 0

* at each common mode (tag 085 is 0.85 V, 120 is 1.2 V)
foreach tag 085 120
  let cm_volts = $tag / 100
  alter vcm dc = $&cm_volts

  * trip points on a ramp up and a ramp down of 25 decisions each, first over +-12.5 mV
  * (1 mV a decision), then +-1.25 mV (0.1 mV) and +-0.25 mV (0.02 mV) about the last trip point
  alter vramp_on dc = 1
  alter ven_on dc = 1
  set trip = 0
  foreach half_span 12.5m 1.25m 0.25m
    alter vshift dc = $trip
    alter vspan dc = $half_span
    tran 20n 52u
    let level = v(vdd)[0] / 2
    set half = "$&level"
    meas tran t_up when v(dec)=$half rise=1 from=1u
    meas tran t_down when v(dec)=$half fall=1 from=27u
    let diff = v(inp_src) - v(cm)
    meas tran v_up find diff at=$&t_up
    meas tran v_down find diff at=$&t_down
    let trip = (v_up + v_down) / 2
    set trip = "$&trip"
  end
  let offset_mv = trip * 1e3
  let hysteresis_mv = (v_up - v_down) * 1e3
  echo "cmp_offset_{$tag}_mv = $&offset_mv"
  echo "cmp_hysteresis_{$tag}_mv = $&hysteresis_mv"

  * 1 mV either side of the trip point, alternating every cycle, then the clock stops
  alter vramp_on dc = 0
  alter ven_on dc = 0
  alter vshift dc = $trip
  tran 10n 20u
  meas tran d0 find v(dec) at=0.9u
  meas tran d1 find v(dec) at=1.9u
  meas tran d2 find v(dec) at=2.9u
  meas tran d3 find v(dec) at=3.9u
  meas tran d4 find v(dec) at=4.9u
  meas tran d5 find v(dec) at=5.9u
  meas tran d6 find v(dec) at=6.9u
  meas tran d7 find v(dec) at=7.9u
  let up = (d1 gt $half) and (d3 gt $half) and (d5 gt $half) and (d7 gt $half)
  let down = (d0 lt $half) and (d2 lt $half) and (d4 lt $half) and (d6 lt $half)
  echo "cmp_overdrive_up_{$tag} = $&up"
  echo "cmp_overdrive_down_{$tag} = $&down"
  meas tran delay_rise trig v(cmp_clk) val=$half rise=2 targ v(outp) val=$half rise=1 td=1.4u
  meas tran delay_fall trig v(cmp_clk) val=$half rise=3 targ v(outp) val=$half fall=1 td=2.4u
  let worst = $worst_delay
  if delay_rise gt worst
    let worst = delay_rise
  end
  if delay_fall gt worst
    let worst = delay_fall
  end
  set worst_delay = "$&worst"
  meas tran supply avg i(vddc) from=12u to=20u
  let idle_na = -supply * 1e9
  echo "cmp_idle_{$tag}_na = $&idle_na"
end

let cmp_delay_ns = $worst_delay * 1e9
echo "cmp_delay_ns = $&cmp_delay_ns"
.endc
.end
