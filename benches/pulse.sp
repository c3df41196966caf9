moolark pulse: peaking time and amplitude for 2 fC, with the 1 pF sensor and again with 2 pF
.param cdet=1p
.param qin=2f tq=200n
.include spice/moolark_analog.spice
.include benches/sensor.spice
.include benches/analog_drive.spice

iq in 0 pwl(0 0 {tq} 0 {tq+0.5n} {qin/4.5n} {tq+4.5n} {qin/4.5n} {tq+5n} 0)

.control
source benches/trim_search.ctl
tran 1n 1.5u
wrdata pulse.txt v(out)
* the same charge into a 2 pF sensor, at the code just found (the sensor does not move the operating point)
alterparam cdet=2p
reset
tran 1n 1.5u
wrdata pulse_2p.txt v(out)
setplot new
let charge = 2e-15
let t_start = 200e-9
wrdata pulse_info.txt charge t_start
.endc
.end
