moolark linearity: peak amplitude from 0.5 to 10 fC, and pMOS headroom at 10 fC
.param cdet=1p
.param qin=1f tq=200n
.include spice/moolark_analog.spice
.include benches/sensor.spice
.include benches/analog_drive.spice

iq in 0 pwl(0 0 {tq} 0 {tq+0.5n} {qin/4.5n} {tq+4.5n} {qin/4.5n} {tq+5n} 0)

.control
let charges = vector(7)
let peaks = vector(7)
let charges[0] = 0.5e-15
let charges[1] = 1e-15
let charges[2] = 2e-15
let charges[3] = 4e-15
let charges[4] = 6e-15
let charges[5] = 8e-15
let charges[6] = 10e-15
let index = 0
let vsd_input = 0
let vsd_cascode = 0
source benches/trim_search.ctl

while index < 7
  let charge = charges[index]
  alterparam qin = $&charge
  reset
  * 1 ns steps: 0.2 ns took four times as long at ff_1v32_70c and moved the 10 fC peak by 0.2%
  tran 1n 1.5u
  meas tran baseline avg v(out) from=150n to=195n
  meas tran lowest min v(out) from=200n to=1.5u
  let peaks[index] = baseline - lowest
  let index = index + 1
end

* headroom of both pMOS devices where the CSA output peaks for 10 fC
meas tran csa_peak max v(xa.csa_out) from=200n to=1.5u
meas tran t_csa_peak max_at v(xa.csa_out) from=200n to=1.5u
let vsd_input = v(xa.vs) - v(xa.xcsa.pd)
let vsd_cascode = v(xa.xcsa.pd) - v(xa.csa_out)
meas tran vsd_input_10fc find vsd_input at=t_csa_peak
meas tran vsd_cascode_10fc find vsd_cascode at=t_csa_peak
setplot new
let charge = charges
let peak = peaks
wrdata peaks.txt peak
.endc
.end
