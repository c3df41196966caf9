moolark pile-up: 2 fC hits at a steady rate, the last peak against a lone hit
.param cdet=1p
.param qin=2f tq=2u period=10u
.include spice/moolark_analog.spice
.include benches/sensor.spice
.include benches/analog_drive.spice

* eight hits of 4.5 ns, one every period
iq in 0 pulse(0 {qin/4.5n} {tq} 0.5n 0.5n 4n {period} 8)

.control
unset drive_comparator
let periods = vector(5)
let periods[0] = 50u
let periods[1] = 20u
let periods[2] = 10u
let periods[3] = 5u
let periods[4] = 2u
let readings = vector(6)
let point = 0
source benches/trim_search.ctl

* Each reading is the eighth peak from the quiet baseline, as a fixed threshold sees it. The first hit of
* the slowest train, with nothing before it, stands for a lone hit (rate 0).
while point < 5
  let period = periods[point]
  let t_stop = 2u + 8 * period
  let t_last = 2u + 7 * period
  let t_end = t_last + 1.5u
  set t_stop = "$&t_stop"
  set t_last = "$&t_last"
  set t_end = "$&t_end"
  alterparam period = $&period
  reset

  * times go through variables, since the vectors stay in the plot before the transient
  tran 10n $t_stop 0 20n
  meas tran baseline avg v(out) from=1u to=1.9u
  meas tran last_low min v(out) from=$t_last to=$t_end
  if point = 0
    meas tran first_low min v(out) from=2u to=3.5u
    let readings[0] = baseline - first_low
  end
  let readings[point + 1] = baseline - last_low
  let point = point + 1
end

setplot new
let rate = vector(6)
let rate[1] = 1 / 50u
let rate[2] = 1 / 20u
let rate[3] = 1 / 10u
let rate[4] = 1 / 5u
let rate[5] = 1 / 2u
let reading = readings
wrdata pileup.txt reading
.endc
.end
