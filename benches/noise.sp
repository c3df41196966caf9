moolark noise: ENC from .noise, with the 1 fC pulse that gives the gain
.param cdet=1p
.param qin=1f tq=200n
.include spice/moolark_analog.spice
.include benches/sensor.spice
.include benches/analog_drive.spice
xshot in 0 moolark_shot

* collected charge, 4 ns pulse; AC 1 serves as the noise input
iq in 0 dc 0 ac 1 pwl(0 0 {tq} 0 {tq+0.5n} {qin/4.5n} {tq+4.5n} {qin/4.5n} {tq+5n} 0)

.control
source benches/trim_search.ctl
op
let shot_dc_pa = abs(v(in) - v(xshot.shot)) / 517e6 * 1e12
echo "shot_resistor_dc_pa = $&shot_dc_pa"
source benches/noise_run.ctl
.endc
.end
