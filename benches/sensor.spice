* sensor: 1 pF diode with 100 pA leakage

.subckt moolark_sensor IN VSS
cdet IN VSS {cdet}
ileak IN VSS 100p
.ends

* leakage shot noise for .noise: 4kT/R equals 2qI for 100 pA when R = 2kT/(q 100 pA), 517.3 MOhm at 27 C.
* tc1 of 1/300.15 K makes R proportional to absolute temperature. R is a plain value because ngspice turns
* a resistor whose value is an expression of temper into a behavioural source that makes no noise.
* The 10 uF keeps it from carrying DC; only the noise bench uses it, since the capacitor would hold any
* start-up voltage for hours.
.subckt moolark_shot IN VSS
rshot IN shot 517.3meg tc1=3.3317e-3
cshot shot VSS 10u
.ends
