moolark noise breakdown: the noise bench with the CSA's own devices named, for a run on the schematic
.param cdet=1p
.param qin=1f tq=200n
.include spice/moolark_analog.spice
.include benches/sensor.spice
.include benches/analog_drive.spice
xshot in 0 moolark_shot

iq in 0 dc 0 ac 1 pwl(0 0 {tq} 0 {tq+0.5n} {qin/4.5n} {tq+4.5n} {qin/4.5n} {tq+5n} 0)

* probe for the transconductance figure, zero except in its own AC run
iprobe 0 xa.csa_out dc 0 ac 0

.control
* made before the first analysis, so that they live in the constants plot and outlast each AC run
let in_a = 0
let gate_a = 0
let vs_a = 0
let out_a = 0

source benches/trim_search.ctl
op
let reset_current_pa = abs(@n.xa.xcsa.xmrst.nsg13_lv_pmos[ids]) * 1e12
let shot_dc_pa = abs(v(in) - v(xshot.shot)) / 517e6 * 1e12
* the reset carries the sensor leakage and the input nMOS gate current
let input_gate_pa = abs(@n.xa.xcsa.xmn.nsg13_lv_nmos[ige]) * 1e12
let reset_expected_pa = 100 + input_gate_pa
let reset_balance_pct = (reset_current_pa - reset_expected_pa) / reset_expected_pa * 100
echo "reset_current_pa = $&reset_current_pa"
echo "input_gate_pa = $&input_gate_pa"
echo "reset_balance_pct = $&reset_balance_pct"
echo "shot_resistor_dc_pa = $&shot_dc_pa"

* transconductance at 1 MHz with the CSA output held at AC ground: a run driven at the input and one
* driven at the output are added so that the output cancels. The pMOS counts with the share of the
* input that reaches its gate-source, which C_dec and its own gds take away.
ac lin 1 1meg 1meg
let in_a = v(in)
let gate_a = v(xa.xcsa.pg)
let vs_a = v(xa.vs)
let out_a = v(xa.csa_out)
alter iq acmag=0
alter iprobe acmag=1
ac lin 1 1meg 1meg
let weight = -out_a / v(xa.csa_out)
let in_held = in_a + weight * v(in)
let drive_held = gate_a - vs_a + weight * (v(xa.xcsa.pg) - v(xa.vs))
let gm_n = @n.xa.xcsa.xmn.nsg13_lv_nmos[gm]
let pmos_gm = @n.xa.xcsa.xmp.nsg13_lv_pmos[gm] * drive_held / in_held
let nmos_gm_us = gm_n * 1e6
let pmos_gm_us = mag(pmos_gm) * 1e6
let pmos_gm_share_pct = 100 * mag(pmos_gm) / mag(gm_n + pmos_gm)
echo "nmos_gm_us = $&nmos_gm_us"
echo "pmos_gm_us = $&pmos_gm_us"
echo "pmos_gm_share_pct = $&pmos_gm_share_pct"
alter iprobe acmag=0
alter iq acmag=1

source benches/noise_run.ctl
.endc
.end
