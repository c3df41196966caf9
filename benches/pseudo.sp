moolark pseudo-resistor: small-signal resistance at the pMOS gate, switches open
.param cdet=1p
.include spice/moolark_analog.spice
.include benches/sensor.spice
.include benches/analog_drive.spice

* test current into the pMOS gate; 1 mHz is far below the C_c corner
itest 0 xa.xcsa.pg dc 0 ac 1

.control
source benches/trim_search.ctl
op
let gate_offset = (v(xa.xcsa.pg) - v(xa.vdac)) * 1000
echo "vgate_vdac_mv = $&gate_offset"
ac dec 1 1m 10m
let resistance = mag(v(xa.xcsa.pg)[0]) / 1e9
echo "r_gohm = $&resistance"
.endc
.end
