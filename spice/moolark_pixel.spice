* moolark_pixel: one channel of the column, the analog level with its discriminator, hand-written

.subckt moolark_pixel VDD VSS IN OUT IREF ITHR IBIAS EN CLK CAL CMP_EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DEC
+ THR0 THR1 THR2 THR3 THR4 THR5 HIT
xanalog VDD VSS IN OUT IREF EN CLK CAL CMP_EN CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 DEC vref moolark_analog
xdisc VDD VSS OUT vref ITHR IBIAS CAL THR0 THR1 THR2 THR3 THR4 THR5 HIT moolark_disc

* next-stage load, 0.5 pF as in the channel's sign-off; with the shaper's 1.5 pF it sets the OTA's noise band
xcload OUT VSS cap_cmim w=18.2e-6 l=18.2e-6 m=1

* wire loads, shaper to discriminator and across the pixel to its edge
cwout OUT VSS 15f
cwvref vref VSS 15f
cwithr ITHR VSS 5f
cwibias IBIAS VSS 5f
cwhit HIT VSS 10f
cwcal CAL VSS 5f
cwthr0 THR0 VSS 5f
cwthr1 THR1 VSS 5f
cwthr2 THR2 VSS 5f
cwthr3 THR3 VSS 5f
cwthr4 THR4 VSS 5f
cwthr5 THR5 VSS 5f
.ends
