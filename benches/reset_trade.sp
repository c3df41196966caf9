moolark reset trade: ENC against the return time of 2 and 10 fC, over the reset's hold current
.param cdet=1p
.param qin=1f tq=200n hold_extra=0
.include spice/moolark_analog.spice
.include benches/sensor.spice
.include benches/analog_drive.spice
xshot in 0 moolark_shot

* A study, not the product: hold_extra moves the gate-hold current of the reset by a bench current at its
* node, so that one netlist gives the whole trade. The reset saturates at 1/67 of the hold current. It names
* devices inside the CSA, so it runs on the schematic (signoff sim ... --schematic).
ihold xa.irst 0 {hold_extra}

iq in 0 dc 0 ac 1 pwl(0 0 {tq} 0 {tq+0.5n} {qin/4.5n} {tq+4.5n} {qin/4.5n} {tq+5n} 0)

.control
source benches/trim_search.ctl
op
let hold_na = abs(@n.xa.xcsa.xmrr.nsg13_lv_pmos[ids]) * 1e9
let reset_vsd_mv = (v(xa.csa_out) - v(in)) * 1e3
echo "hold_na = $&hold_na"
echo "reset_vsd_mv = $&reset_vsd_mv"

source benches/noise_run.ctl

* return to baseline: OUT back within 1% of the 2 fC peak, the CSA output within 1 mV
alterparam tq = 2u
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
