* sensor: 1 pF diode with 100 pA leakage

.subckt moolark_sensor IN VSS
cdet IN VSS {cdet}
ileak IN VSS 100p
.ends

* leakage shot noise for .noise: 2kT/(q 100 pA) at the bench temperature. The 10 uF keeps it from
* carrying DC; only the noise bench uses it, since the capacitor would hold any start-up voltage for hours.
.subckt moolark_shot IN VSS
rshot IN shot {2*1.380649e-23*(temper+273.15)/(1.602177e-19*100e-12)}
cshot shot VSS 10u
.ends
