moolark baseline return: time from a 2 fC and a 10 fC hit until OUT is back within 1% of the 2 fC peak
.param cdet=1p
.param qin=2f tq=2u
.include spice/moolark_analog.spice
.include benches/sensor.spice
.include benches/analog_drive.spice

iq in 0 pwl(0 0 {tq} 0 {tq+0.5n} {qin/4.5n} {tq+4.5n} {qin/4.5n} {tq+5n} 0)

.control
source benches/trim_search.ctl

* return to baseline: OUT back within 1% of the 2 fC peak, the CSA output within 1 mV
foreach q 2f 10f
  alterparam qin = $q
  reset
  tran 10n 200u 0 20n
  meas tran csa_base avg v(xa.csa_out) from=1u to=1.9u
  meas tran out_base avg v(out) from=1u to=1.9u
  if $q eq 2f
    meas tran out_low min v(out) from=2u to=4u
    let limit = (out_base - out_low) / 100
    set out_limit = "$&limit"
    let peak_mv = (out_base - out_low) * 1e3
    echo "peak_2fc_mv = $&peak_mv"
  end
  let csa_dev = abs(v(xa.csa_out) - csa_base)
  let out_dev = abs(v(out) - out_base)
  meas tran csa_back when csa_dev=1m fall=last
  meas tran out_back when out_dev=$out_limit fall=last
  let csa_us = (csa_back - 2u) * 1e6
  let out_us = (out_back - 2u) * 1e6
  echo "return_csa_{$q}c_us = $&csa_us"
  echo "return_{$q}c_us = $&out_us"
end
.endc
.end
