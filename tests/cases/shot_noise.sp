moolark_shot: input current noise of the leakage shot-noise resistor at 0, 27 and 70 C
.include benches/sensor.spice
xshot in 0 moolark_shot
iin 0 in dc 0 ac 1

* DC path for the input, whose noise power is 5e-7 of the resistor's
rdc in 0 1e15

.control
foreach celsius 0 27 70
  option temp=$celsius
  noise v(in) iin lin 1 10k 10k
  let density = inoise_spectrum
  echo "shot_noise_$celsius = $&density"
end
.endc
.end
