moolark leakage: 2 fC reading against sensor leakage, trimmed at each leakage
.param cdet=1p
.param qin=2f tq=200n leak_extra=0
.include spice/moolark_analog.spice
.include benches/sensor.spice
.include benches/analog_drive.spice

* leakage above the sensor's own 100 pA
ileak_extra in 0 {leak_extra}

iq in 0 pwl(0 0 {tq} 0 {tq+0.5n} {qin/4.5n} {tq+4.5n} {qin/4.5n} {tq+5n} 0)

.control
unset drive_comparator
let extras = vector(9)
let extras[0] = 0
let extras[1] = 100e-12
let extras[2] = 200e-12
let extras[3] = 400e-12
let extras[4] = 600e-12
let extras[5] = 900e-12
let extras[6] = 1.9e-9
let extras[7] = 4.9e-9
let extras[8] = 19.9e-9
let readings = vector(9)
let point = 0

* a new trim search at each leakage, since the leakage moves the CSA's operating point
while point < 9
  let extra = extras[point]
  alterparam leak_extra = $&extra
  source benches/trim_search.ctl
  tran 1n 0.8u
  meas tran baseline avg v(out) from=150n to=195n
  meas tran lowest min v(out) from=200n to=0.8u
  let readings[point] = baseline - lowest
  let point = point + 1
end

setplot new
let leakage = extras + 100e-12
let reading = readings
wrdata leakage.txt reading
.endc
.end
