*ng_script
* double-injection loop gain at one probe; the caller sets probe_node, probe_source,
* voltage_param, current_param and the labels gain_label, gain_1m_label, ugf_label and margin_label,
* with both injections of every probe at 0
alterparam $voltage_param = 1
reset
ac dec 20 1k 1g
let vr_v = v($probe_node)
let ir_v = -i($probe_source)
set run_v = $curplot

alterparam $voltage_param = 0
alterparam $current_param = 1
reset
ac dec 20 1k 1g
let vr_i = v($probe_node)
let z_out = vr_i / {$run_v}.vr_v
let z_in = {$run_v}.vr_v / {$run_v}.ir_v
let forward = 1 + z_out / z_in - 1 / {$run_v}.vr_v
let loop_gain = -forward * z_in / (z_in + z_out)
let loop_db = db(loop_gain)
let loop_phase = 180 / pi * cph(loop_gain)
wrdata loop_{$probe_node}.txt loop_db loop_phase
meas ac ugf when loop_db=0 fall=1
meas ac phase_at_ugf find loop_phase at=ugf
meas ac gain_1k find loop_db at=1k
meas ac gain_1m find loop_db at=1meg
let margin = 180 + phase_at_ugf
let ugf_mhz = ugf / 1e6
echo "$gain_label = $&gain_1k"
echo "$gain_1m_label = $&gain_1m"
echo "$ugf_label = $&ugf_mhz"
echo "$margin_label = $&margin"
alterparam $current_param = 0
