*ng_script
* Column figures after the transient. The deck sets `channels` (the channels it holds), the hit times t1 and t2,
* istandin (the current of each channel left out) and, for each channel k, fires_k (1 and 2 for the hits at t1 and
* t2 that must raise HIT, 0 for none) and two_k (the time of its 2 fC hit).
let half = v(vdd)[length(v(vdd)) - 1] / 2
let times = time

* the settled figures are read 0.1 us before the end of the run: the run's last point may fall a rounding step
* short of t_end, and a measure there fails
let t_settled = t_end - 0.1u
* the early thresholds are read just before the first hit on any channel
let t_before_hits = t1 - 0.1u

meas tran t_en when v(en)=half rise=1
meas tran t_done when v(done)=half rise=1
meas tran t_first_clk when v(clk)=half rise=1
let cal_cycles = floor((t_done - t_first_clk) / 1u) - floor((t_en - t_first_clk) / 1u)
echo "cal_cycles = $&cal_cycles"

* The six decisions fall on the falling CLK edges from 6 us to 1 us before done, and each channel's threshold
* code is tested there with I_thr off. Samples are taken 0.1 us before a decision.
let t_after = t_done + 0.5u
let t_first_decision = t_done - 6.1u
let t_second_decision = t_done - 5.1u
let t_last_decision = t_done - 1.1u
let t_window = 5u

let channels_failed = 0
let edges_after = 0
let worst_vs_err = 0
let power_sum = 0
let lowest_supply = 10
let threshold_high = -1e6
let threshold_low = 1e6
let drift_high = 0
let step_low = 1
let count = 0
let current_sum = 0
let threshold_sum = 0
let threshold_squares = 0
foreach channel $channels
  let count = count + 1

  * a channel counts as failed unless every figure below that judges it can be taken
  let failed = 1

  * shared node: just after done, and settled with the switches open
  let vs_error = v(xcolumn.xpixel{$channel}.xanalog.vs) - v(xcolumn.xpixel{$channel}.xanalog.vtarget)
  meas tran vs_done find vs_error at=t_after
  meas tran vs_settled find vs_error at=t_settled
  let vs_err_ch = 1000 * max(abs(vs_done), abs(vs_settled))
  echo "vs_err_ch{$channel}_mv = $&vs_err_ch"
  let worst_vs_err = max(worst_vs_err, vs_err_ch)
  let failed = vs_err_ch gt 25

  * comparator clock edges after done, and HIT's rising edges in each hit's window and elsewhere
  let cmp_high = v(xcolumn.xpixel{$channel}.xanalog.cmp_clk) gt half
  let hit_high = v(hit{$channel}) gt half
  let index = 1
  let cmp_edges = 0
  let edges_t1 = 0
  let edges_t2 = 0
  let edges_elsewhere = 0
  while index < length(times)
    if times[index] > t_done
      if cmp_high[index] > cmp_high[index - 1]
        let cmp_edges = cmp_edges + 1
      end
      if hit_high[index] > hit_high[index - 1]
        let moment = times[index]
        if (moment > t1) and (moment < t1 + t_window)
          let edges_t1 = edges_t1 + 1
        else
          if (moment > t2) and (moment < t2 + t_window)
            let edges_t2 = edges_t2 + 1
          else
            let edges_elsewhere = edges_elsewhere + 1
          end
        end
      end
    end
    let index = index + 1
  end
  let edges_after = edges_after + cmp_edges
  echo "hit_edges_t1_ch{$channel} = $&edges_t1"
  echo "hit_edges_t2_ch{$channel} = $&edges_t2"
  echo "hit_edges_elsewhere_ch{$channel} = $&edges_elsewhere"

  * every hit of 2 fC or more must raise HIT, and 0.5 fC, a neighbour's hit or no hit must not
  let fires = fires_{$channel}
  let expected_t1 = (fires[0] eq 1) or (fires[1] eq 1)
  let expected_t2 = (fires[0] eq 2) or (fires[1] eq 2)
  let failed = failed or ((edges_t1 gt 0) ne expected_t1) or ((edges_t2 gt 0) ne expected_t2)
  let failed = failed or (edges_elsewhere gt 0)
  echo "failed_ch{$channel} = $&failed"
  let channels_failed = channels_failed + failed

  * 2 fC peak from the baseline just before it
  let t_two = two_{$channel}
  let t_base_to = t_two - 0.1u
  let t_peak_to = t_two + 2u
  meas tran out_base find v(xcolumn.out{$channel}) at=t_base_to
  meas tran out_low min v(xcolumn.out{$channel}) from=t_two to=t_peak_to
  let peak_2fc = 1000 * (out_base - out_low)
  echo "peak_2fc_ch{$channel}_mv = $&peak_2fc"

  * Threshold: the step of OUT - VTH from the trim code found (I_thr off) to the calibrated threshold (I_thr on),
  * in mV below the baseline, at the end of the run, when the bias and the baseline have settled. The early
  * threshold is read just before the first hit on any channel, 15 us after DONE, for the drift after calibration;
  * later in the run a 10 fC hit still moves its channel's reading (by 1.4 mV 25 us after the hit at tt_1v20_27c).
  * Taking OUT with VTH cancels VREF, which both follow while the bias settles. The trim step comes from the first
  * decision, which moves the code by 16 steps, and corrects the last trial to the code kept. The trim's residual,
  * under one step, is not in the figure.
  let gap = v(xcolumn.out{$channel}) - v(xcolumn.xpixel{$channel}.xdisc.vth)
  meas tran gap_first find gap at=t_first_decision
  meas tran gap_second find gap at=t_second_decision
  meas tran gap_last find gap at=t_last_decision
  meas tran hit_last find v(hit{$channel}) at=t_last_decision
  meas tran gap_early find gap at=t_before_hits
  meas tran gap_end find gap at=t_settled
  let trim_step = abs(gap_first - gap_second) / 16
  let gap_off = gap_last - trim_step * (hit_last lt half)
  let threshold = 1000 * (gap_end - gap_off)
  let threshold_early = 1000 * (gap_early - gap_off)
  let threshold_e = threshold / (peak_2fc / 2) * 6241.5
  echo "threshold_ch{$channel}_mv = $&threshold"
  echo "threshold_ch{$channel}_e = $&threshold_e"
  echo "threshold_early_ch{$channel}_mv = $&threshold_early"
  let drift_high = max(drift_high, abs(threshold - threshold_early))
  let threshold_high = max(threshold_high, threshold)
  let threshold_low = min(threshold_low, threshold)
  let threshold_sum = threshold_sum + threshold
  let threshold_squares = threshold_squares + threshold^2
  let step_low = min(step_low, trim_step)

  * supply at the channel's pins, and the power it draws from the column's supply pin
  let supply = v(xcolumn.pvdd{$channel}) - v(xcolumn.pvss{$channel})
  meas tran supply_ch min supply from=t_power_from to=t_power_to
  echo "supply_ch{$channel}_v = $&supply_ch"
  let lowest_supply = min(lowest_supply, supply_ch)
  let channel_power = v(vdd) * i(v.xcolumn.vsense{$channel})
  meas tran power_ch avg channel_power from=t_power_from to=t_power_to
  let power_ch_uw = power_ch * 1e6
  echo "power_ch{$channel}_uw = $&power_ch_uw"
  let power_sum = power_sum + power_ch
  meas tran current_ch avg i(v.xcolumn.vsense{$channel}) from=t_power_from to=t_power_to
  let current_sum = current_sum + current_ch
end

echo "channels_failed = $&channels_failed"
echo "cmp_edges_after_done = $&edges_after"
echo "vs_err_mv = $&worst_vs_err"

* The column bias and the logic serve all 64 channels, and the column bias's copies for the channels left out
* still flow (into the VSS rail at their pitch), so each channel's share is a 64th of what they draw.
let bias_power = v(vdd) * i(v.xcolumn.vsense_bias)
meas tran power_bias avg bias_power from=t_power_from to=t_power_to
let logic_power = v(vdd) * i(v.xcolumn.vsense_logic)
meas tran power_logic avg logic_power from=t_power_from to=t_power_to
let power_bias_uw = power_bias * 1e6
let power_logic_uw = power_logic * 1e6
echo "power_bias_uw = $&power_bias_uw"
echo "power_logic_uw = $&power_logic_uw"
let power_per_channel_uw = (power_sum / count + (power_bias + power_logic) / 64) * 1e6
echo "power_per_channel_uw = $&power_per_channel_uw"

* the DC current that stands for each channel left out, against the simulated channels' mean
let current_mean = current_sum / count
let standin_error_pct = 100 * abs(istandin - current_mean) / current_mean
let current_mean_ua = current_mean * 1e6
echo "channel_current_ua = $&current_mean_ua"
echo "standin_error_pct = $&standin_error_pct"

* spread as the largest less the smallest threshold, and the sample sigma over the channels simulated
let threshold_spread_mv = threshold_high - threshold_low
echo "threshold_spread_mv = $&threshold_spread_mv"
let threshold_mean_mv = threshold_sum / count
let threshold_sigma_mv = sqrt(max(0, threshold_squares - count * threshold_mean_mv^2) / (count - 1))
echo "threshold_mean_mv = $&threshold_mean_mv"
echo "threshold_sigma_mv = $&threshold_sigma_mv"
echo "threshold_drift_mv = $&drift_high"
let trim_step_mv = 1000 * step_low
echo "trim_step_mv = $&trim_step_mv"
let supply_loss_mv = 1000 * (v(vdd)[length(v(vdd)) - 1] - lowest_supply)
echo "supply_loss_mv = $&supply_loss_mv"
