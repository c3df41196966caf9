* moolark_analog with bench drive: 2 uA reference, enable, and the logic's outputs held by parameters

.param cal=1 c0=0 c1=0 c2=0 c3=0 c4=0 c5=1
vdd vdd 0 {vdd}

* reference current with its source resistance
iref vdd iref 2u
rref vdd iref 10meg

* digital inputs through 1 kOhm
ven en_s 0 {vdd}
ren en_s en 1k
vclk clk_s 0 0
rclk clk_s clk 1k
vcmpen cmpen_s 0 0
rcmpen cmpen_s cmp_en 1k
vcal cal_s 0 {cal*vdd}
rcal cal_s cal 1k
vc0 c0_s 0 {c0*vdd}
rc0 c0_s code0 1k
vc1 c1_s 0 {c1*vdd}
rc1 c1_s code1 1k
vc2 c2_s 0 {c2*vdd}
rc2 c2_s code2 1k
vc3 c3_s 0 {c3*vdd}
rc3 c3_s code3 1k
vc4 c4_s 0 {c4*vdd}
rc4 c4_s code4 1k
vc5 c5_s 0 {c5*vdd}
rc5 c5_s code5 1k

xa vdd 0 in out iref en clk cal cmp_en code0 code1 code2 code3 code4 code5 dec vref moolark_analog
xsensor in 0 moolark_sensor

* next-stage load
cload out 0 0.5p

* tells the trim search that a comparator is present, whose idle current it then prints
.control
set drive_comparator
.endc
