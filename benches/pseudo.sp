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
set offset_mv = "$&gate_offset"
* the shared node at the found code with the switches open, the .op half of the channel bench's shared-node error
let vs_op = (v(xa.vs) - v(xa.vtarget)) * 1000
echo "vs_err_op_mv = $&vs_op"
ac dec 1 1m 10m
let resistance = mag(v(xa.xcsa.pg)[0]) / 1e9
echo "r_gohm = $&resistance"
* pMOS gate current, estimated as the offset across the pseudo-resistor over its small-signal resistance
let gate_current = $offset_mv / resistance
echo "ig_pmos_pa = $&gate_current"
.endc
.end
