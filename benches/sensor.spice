* sensor: 1 pF diode, 100 pA leakage, shot noise from an AC-coupled resistor

.subckt moolark_sensor IN VSS
cdet IN VSS {cdet}
ileak IN VSS 100p

* 2kT/(q 100 pA) at the bench temperature; the 10 uF keeps it from carrying DC
rshot IN shot {2*1.380649e-23*(temper+273.15)/(1.602177e-19*100e-12)}
cshot shot VSS 10u
.ends
