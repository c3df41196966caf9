measure_wrdata: the files of moolark.post from plain ngspice

* 2 fC as a 1 ns current pulse into 1 pF, then an equal RC through a buffer,
* so out peaks 100 ns after the charge at 2 fC / 1 pF / e
Iq 0 mid dc 0 ac 1 pulse(0 2u 100n 1p 1p 1n 10u)
R1 mid 0 100k
C1 mid 0 1p
E1 buf 0 mid 0 1
R2 buf out 100k
C2 out 0 1p

.control
tran 0.1n 600n 0 0.5n
wrdata pulse.txt v(out)

noise v(out) Iq dec 20 10 100meg
setplot noise1
wrdata noise.txt onoise_spectrum

setplot new
let charge = 2.002e-15
let t_start = 100n
wrdata pulse_info.txt charge t_start

setplot new
let charge = vector(20)*0.5e-15 + 0.5e-15
let qf = charge*1e15
let peak = 0.02*qf + 1e-4*(qf - 5.25)*(qf - 5.25)
wrdata peaks.txt peak

* 2 fC readings against sensor leakage: 0.3125% off at 0.2 nA and 1.5625% at 0.5 nA
setplot new
let leakage = vector(5)
let leakage[0] = 0.1n
let leakage[1] = 0.2n
let leakage[2] = 0.5n
let leakage[3] = 1n
let leakage[4] = 2n
let reading = vector(5)
let reading[0] = 32m
let reading[1] = 31.9m
let reading[2] = 31.5m
let reading[3] = 20m
let reading[4] = 5m
wrdata leakage.txt reading

* the same charge into 2 pF: poles at 200 ns and 100 ns, so out peaks ln(2) 200 ns after the charge,
* at 2.002 fC / 2 pF * 2 * (1/2 - 1/4)
alter C1 2p
tran 0.1n 600n 0 0.5n
wrdata pulse_2p.txt v(out)
.endc

.end
