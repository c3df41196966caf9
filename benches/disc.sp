moolark_disc offset and trim search, threshold, trim transfer, delay at 2 fC, decision time and supply current
.param ithr_set=190n ibias_set=420n

* supplies: the disc on its own, so that its current can be read
vdd vdd 0 {vdd}
vdisc vdd_disc 0 {vdd}
vsrc vdd_src 0 {vdd}

* bias cell on the channel's reference, enabled; the outputs the bench does not use go to the rails
iref vdd_src iref 2u
rref vdd_src iref 10meg
xenn en_n vdd vdd 0 sg13g2_inv_1
xbias vdd 0 iref vdd en_n ibcsa vcasn vcasp ipr vpr irst ibsh vref idac vtarget cal_b cal_n moolark_bias
rsink1 ibcsa vdd 1k
rsink2 idac vdd 1k
rsink3 irst vdd 1k
rsink4 vpr vdd 1k
rsink5 ipr 0 1k

* CAL through kit cells to the shaper's switch, the bias cell's bypass and the disc
vcal cal_src 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.02u 0)
rcal cal_src cal_in 1k
xcalb cal_b cal_in vdd 0 sg13g2_buf_1
xcaln cal_n cal_b vdd 0 sg13g2_inv_1

* CSA output stand-in: 2 fC (40 mV) at 6 us, then 0.5 fC (10 mV) at 10 us, through 20 kOhm
vcsa csa_src 0 dc 0.44 pwl(0 0.44 6u 0.44 6.01u 0.48 10u 0.48 10.01u 0.49)
rcsa csa_src csa 20k
xshaper vdd 0 csa out out vref ibsh cal_b cal_n moolark_shaper
cload out 0 0.5p

* Bench offset in series with the disc input, standing for a shaper offset. For a trip point the servo
* moves the input until HIT sits at half VDD, which one operating point solves; it is off otherwise.
vservo servo_on 0 dc 0
bservo servo out v = v(servo_on) * 0.1 * (v(hit) / {vdd} - 0.5)
vos disc_in servo dc 0 ac 1 pwl(0 0 1 0)

* threshold code; in the transfer run the sources count from 0 to 63, one code a microsecond
vb0 code0 0 dc 0 pulse(0 {vdd} 1u 20n 20n 0.98u 2u)
vb1 code1 0 dc 0 pulse(0 {vdd} 2u 20n 20n 1.98u 4u)
vb2 code2 0 dc 0 pulse(0 {vdd} 4u 20n 20n 3.98u 8u)
vb3 code3 0 dc 0 pulse(0 {vdd} 8u 20n 20n 7.98u 16u)
vb4 code4 0 dc 0 pulse(0 {vdd} 16u 20n 20n 15.98u 32u)
vb5 code5 0 dc {vdd} pulse(0 {vdd} 32u 20n 20n 31.98u 64u)
xthr0 thr0 code0 vdd 0 sg13g2_buf_1
xthr1 thr1 code1 vdd 0 sg13g2_buf_1
xthr2 thr2 code2 vdd 0 sg13g2_buf_1
xthr3 thr3 code3 vdd 0 sg13g2_buf_1
xthr4 thr4 code4 vdd 0 sg13g2_buf_1
xthr5 thr5 code5 vdd 0 sg13g2_buf_1

* bias and threshold currents with 10 MOhm of source resistance; 0.5 uA and 254 nA reach the pins at tt
ibias vdd_src ibias_src {ibias_set}
ribias vdd_src ibias_src 10meg
vibias ibias_src ibias 0
ithr vdd_src ithr_src {ithr_set}
rithr vdd_src ithr_src 10meg
vithr ithr_src ithr 0

xdisc vdd_disc 0 disc_in vref ithr ibias cal_b thr0 thr1 thr2 thr3 thr4 thr5 hit moolark_disc

* load: the controller's input and the column pin
xload hit_n hit vdd 0 sg13g2_inv_1
chit hit 0 10f

.control
* control vectors, made before the first analysis so that every plot sees them
let half = 0
let vhigh = 0
let code = 0
let bit = 0
let trial = 0
let hit_now = 0
let case = 0
let k = 0
let level = 0
let offset = 0
let offsets = 0*vector(3)
let offsets[1] = -0.004
let offsets[2] = 0.004
let residuals = 0*vector(3)
let codes = 0*vector(3)
let levels = 0*vector(64)
let drift = 0*vector(64)
let untrimmed = 0
let threshold = 0
let ithr_na = 0
let ibias_na = 0
let supply_ua = 0
let delay_ns = 0
let decision_ns = 0
let idle_v = 0
let hit_2fc_v = 0
let hit_05fc_v = 0
let low_v = 0
let high_v = 0
* a search measure that finds nothing keeps these, which fail their rows
let t_cross = 0
let t_hit = 1
let hit_fall = 1
let hit_rise = 1

op
let half = v(vdd) / 2
let vhigh = v(vdd)
let ibias_na = i(vibias) * 1e9
destroy

* untrimmed trip point, code 32 and CAL high
alter vservo dc = 1
op
let untrimmed = v(disc_in) - v(out)
destroy
alter vservo dc = 0

* six-step search at each bench offset, a bit kept while HIT is high, then the trip point at the code found
while case < 3
  let offset = offsets[case]
  alter vos dc = $&offset
  let code = 0
  let bit = 5
  while bit >= 0
    let trial = code + 2^bit
    let k = 0
    while k < 6
      let level = (floor(trial/2^k) - 2*floor(trial/2^(k+1))) * vhigh
      alter vb$&k dc = $&level
      let k = k + 1
    end
    op
    let hit_now = v(hit) gt half
    destroy
    if hit_now
      let code = trial
    end
    let bit = bit - 1
  end
  let codes[case] = code
  let k = 0
  while k < 6
    let level = (floor(code/2^k) - 2*floor(code/2^(k+1))) * vhigh
    alter vb$&k dc = $&level
    let k = k + 1
  end
  alter vservo dc = 1
  op
  let residuals[case] = v(disc_in) - v(out) - offsets[case]
  destroy
  alter vservo dc = 0
  let case = case + 1
end
alter vos dc = 0

* threshold after calibration: the code found without a bench offset, CAL low
let code = codes[0]
let k = 0
while k < 6
  let level = (floor(code/2^k) - 2*floor(code/2^(k+1))) * vhigh
  alter vb$&k dc = $&level
  let k = k + 1
end
alter vcal dc = 0
alter vservo dc = 1
op
let threshold = v(disc_in) - v(out)
let ithr_na = i(vithr) * 1e9
destroy
alter vservo dc = 0
alter vcal dc = $&vhigh

* Transfer, CAL held high and the input 0.1 V below the baseline so that HIT stays put. Looser charge and
* truncation tolerances make this run about six times faster; compared with the defaults, no level moved
* by more than 0.1 uV.
alter @vcal[pwl] = [ 0 $&vhigh 1 $&vhigh ]
alter @vos[pwl] = [ 0 -0.1 1 -0.1 ]
alter vos dc = -0.1
let k = 0
while k < 6
  alter vb$&k dc = 0
  let k = k + 1
end
save xdisc.vth xdisc.vref_buf
option chgtol=1e-13 trtol=20
tran 20n 64u 0 100n
option chgtol=1e-14 trtol=7
let gap = v(xdisc.vref_buf) - v(xdisc.vth)
let slot = 0
while slot < 64
  let t_end = slot*1u + 0.98u
  let t_mid = slot*1u + 0.5u
  meas tran gap_end find gap at=$&t_end
  meas tran gap_mid find gap at=$&t_mid
  let levels[slot] = gap_end
  let drift[slot] = gap_end - gap_mid
  let slot = slot + 1
end
destroy
alter @vos[pwl] = [ 0 0 1 0 ]
alter vos dc = 0

* transfer figures: steps between neighbouring codes in LSB, range each way from code 32
let lsb = (levels[63] - levels[0]) / 63
let steps = (levels[1,63] - levels[0,62]) / lsb
let step_min_lsb = vecmin(steps)
let step_max_lsb = vecmax(steps)
let range_down_mv = (levels[32] - levels[0]) * 1e3
let range_up_mv = (levels[63] - levels[32]) * 1e3
let lsb_mv = lsb * 1e3
let settle_lsb = vecmax(abs(drift)) / lsb

* calibrated channel at the code found: CAL falls at 1 us, then 2 fC at 6 us and 0.5 fC at 10 us
alter @vcal[pwl] = [ 0 $&vhigh 1u $&vhigh 1.02u 0 ]
let k = 0
while k < 6
  let level = (floor(code/2^k) - 2*floor(code/2^(k+1))) * vhigh
  set source = vb$&k
  alter $source pulse = [ $&level $&level 0 20n 20n 1 2 ]
  alter $source dc = $&level
  let k = k + 1
end
save out disc_in hit vdisc#branch vibias#branch vithr#branch
tran 5n 14u 0 20n
let supply = -i(vdisc) + i(vibias) + i(vithr)
meas tran supply_avg avg supply from=4u to=5.9u
meas tran base avg v(out) from=4u to=5.9u
meas tran idle_max max v(hit) from=2u to=5.9u
meas tran hit_2fc max v(hit) from=6u to=9.9u
meas tran hit_05fc max v(hit) from=10u to=14u
let crossing = base + threshold
meas tran t_cross when v(disc_in)=$&crossing fall=1 from=6u
meas tran t_hit when v(hit)=$&half rise=1 from=6u
let delay_ns = (t_hit - t_cross) * 1e9
let supply_ua = supply_avg * 1e6
let idle_v = idle_max
let hit_2fc_v = hit_2fc
let hit_05fc_v = hit_05fc
destroy

* Decision 1 us after a 16 LSB overdrive of the other sign, 0.25 LSB either side of the trip point, CAL
* high, as in the last steps of the search
alter @vcal[pwl] = [ 0 $&vhigh 1 $&vhigh ]
let far = 16 * lsb
let near = 0.25 * lsb
let below_far = residuals[0] - far
let above_near = residuals[0] + near
let above_far = residuals[0] + far
let below_near = residuals[0] - near
alter vos dc = $&below_far
alter @vos[pwl] = [ 0 $&below_far 1u $&below_far 1.02u $&above_near 2u $&above_near 2.02u $&above_far 3u $&above_far 3.02u $&below_near 4.1u $&below_near ]
save hit
tran 5n 4.02u 0 20n
meas tran hit_fall when v(hit)=$&half fall=1 from=1.02u
meas tran hit_rise when v(hit)=$&half rise=1 from=3.02u
meas tran level_low find v(hit) at=2.0u
meas tran level_high find v(hit) at=4.0u
let decision_ns = (hit_fall - 1.02u) * 1e9
if hit_rise - 3.02u > hit_fall - 1.02u
  let decision_ns = (hit_rise - 3.02u) * 1e9
end
let low_v = level_low
let high_v = level_high
destroy

* results
let offset_untrimmed_mv = untrimmed * 1e3
let offset_trimmed_mv = vecmax(abs(residuals)) * 1e3
let offset_trimmed_zero_mv = residuals[0] * 1e3
let offset_trimmed_minus_mv = residuals[1] * 1e3
let offset_trimmed_plus_mv = residuals[2] * 1e3
let code_zero = codes[0]
let code_minus = codes[1]
let code_plus = codes[2]
let threshold_mv = -threshold * 1e3
let fires_2fc = hit_2fc_v gt half
let fires_05fc = hit_05fc_v gt half
let fires_idle = idle_v gt half
let decision_clean = (low_v lt 0.1 * vhigh) and (high_v gt 0.9 * vhigh)
let monotonic = step_min_lsb gt 0
echo "offset_untrimmed_mv = $&offset_untrimmed_mv"
echo "offset_trimmed_mv = $&offset_trimmed_mv"
echo "offset_trimmed_zero_mv = $&offset_trimmed_zero_mv"
echo "offset_trimmed_minus_mv = $&offset_trimmed_minus_mv"
echo "offset_trimmed_plus_mv = $&offset_trimmed_plus_mv"
echo "code_zero = $&code_zero"
echo "code_minus = $&code_minus"
echo "code_plus = $&code_plus"
echo "threshold_1fc_mv = $&threshold_mv"
echo "ithr_na = $&ithr_na"
echo "ibias_na = $&ibias_na"
echo "lsb_mv = $&lsb_mv"
echo "step_min_lsb = $&step_min_lsb"
echo "step_max_lsb = $&step_max_lsb"
echo "monotonic = $&monotonic"
echo "range_down_mv = $&range_down_mv"
echo "range_up_mv = $&range_up_mv"
echo "settle_lsb = $&settle_lsb"
echo "supply_ua = $&supply_ua"
echo "delay_2fc_ns = $&delay_ns"
echo "fires_2fc = $&fires_2fc"
echo "fires_05fc = $&fires_05fc"
echo "fires_idle = $&fires_idle"
echo "decision_ns = $&decision_ns"
echo "decision_clean = $&decision_clean"
let code = 0
while code < 64
  let level_mv = levels[code] * 1e3
  echo "vth_drop_mv_code$&code = $&level_mv"
  let code = code + 1
end

* Transient runs are noiseless, so the noise that each trim decision sees between the comparator's inputs is an
* estimate from .noise, at the operating point of a decision (CAL high, the code found): OUT on its baseline with the
* shaper's feedback shorted, against VTH, from 1 kHz to 10 MHz. The comparator's own input pair is not in it.
let code = codes[0]
let k = 0
while k < 6
  let level = (floor(code/2^k) - 2*floor(code/2^(k+1))) * vhigh
  alter vb$&k dc = $&level
  let k = k + 1
end
alter vcal dc = $&vhigh
alter vservo dc = 0
alter vos dc = 0
* .noise saves nothing under the transient's save list, so the list goes first
delete all
noise v(disc_in, xdisc.vth) vos dec 20 1k 10meg
let decision_noise_mv = onoise_total * 1e3
let decision_noise_lsb = decision_noise_mv / lsb_mv
echo "decision_noise_estimate_mv = $&decision_noise_mv"
echo "decision_noise_estimate_lsb = $&decision_noise_lsb"
.endc
.end
