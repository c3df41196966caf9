moolark CSA droop: 10 fC, output held for 200 ns by the bootstrapped reset
.param cdet=1p
.param qin=10f tq=200n
.include spice/moolark_analog.spice
.include benches/sensor.spice
.include benches/analog_drive.spice

iq in 0 pwl(0 0 {tq} 0 {tq+0.5n} {qin/4.5n} {tq+4.5n} {qin/4.5n} {tq+5n} 0)

.control
source benches/trim_search.ctl
tran 0.2n 600n
meas tran csa_base avg v(xa.csa_out) from=150n to=195n
meas tran csa_top max v(xa.csa_out) from=200n to=400n
meas tran csa_late find v(xa.csa_out) at=400n
let droop = (csa_top - csa_late) * 1000
let step = (csa_top - csa_base) * 1000
echo "csa_step_mv = $&step"
echo "csa_droop_mv = $&droop"
.endc
.end
