moolark_dac 16-LSB step settling, tap linearity and string current

* supply
vdd vdd 0 {vdd}

* string current, a 1:1 nMOS mirror of a bench current
.param istring=10u
iref vdd ref {istring}
rref vdd ref 10meg
xmref ref ref 0 0 sg13_lv_nmos w=4u l=4u ng=1 m=1
xmout sink ref 0 0 sg13_lv_nmos w=4u l=4u ng=1 m=1
vsense idac sink 0

* code bits through kit buffers
* Each code change sits on a falling edge of the 1 MHz clock (1.5 us plus 3 us steps),
* and the compare follows on the next rising edge, 500 ns later. No change flips more
* than four bits: a six-bit flip kicks the string bottom by 0.3 V within a nanosecond
* and stalled the solver at tt.
vin0 src0 0 dc 0 pwl(0 0 19.5u 0 19.502u {vdd})
vin1 src1 0 dc 0 pwl(0 0 19.5u 0 19.502u {vdd})
vin2 src2 0 dc 0 pwl(0 0 19.5u 0 19.502u {vdd})
vin3 src3 0 dc 0 pwl(0 0 19.5u 0 19.502u {vdd})
vin4 src4 0 dc 0 pwl(0 0 1.5u 0 1.502u {vdd} 4.5u {vdd} 4.502u 0 7.5u 0 7.502u {vdd}
+ 10.5u {vdd} 10.502u 0 13.5u 0 13.502u {vdd} 16.5u {vdd} 16.502u 0
+ 22.5u 0 22.502u {vdd} 25.5u {vdd} 25.502u 0)
vin5 src5 0 dc 0 pwl(0 {vdd} 1.5u {vdd} 1.502u 0 10.5u 0 10.502u {vdd})
rin0 src0 in0 1k
rin1 src1 in1 1k
rin2 src2 in2 1k
rin3 src3 in3 1k
rin4 src4 in4 1k
rin5 src5 in5 1k
xbuf0 b0 in0 vdd 0 sg13g2_buf_1
xbuf1 b1 in1 vdd 0 sg13g2_buf_1
xbuf2 b2 in2 vdd 0 sg13g2_buf_1
xbuf3 b3 in3 vdd 0 sg13g2_buf_1
xbuf4 b4 in4 vdd 0 sg13g2_buf_1
xbuf5 b5 in5 vdd 0 sg13g2_buf_1

xdac vdd 0 idac b0 b1 b2 b3 b4 b5 vdac moolark_dac

* load, the CSA's coupling network during cal: bypass gate, C_c to the input and the pMOS input gate
xbypass_n vdac vdd gate 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xbypass_p gate 0 vdac vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xcc input gate cap_cmim w=12.9e-6 l=12.9e-6 m=1
vinput input 0 0.35
xinput 0 gate vs vs sg13_lv_pmos w=4u l=0.13u ng=1 m=1
vvs vs 0 {vdd-0.18}
cwire gate 0 10f

.control
* control vectors live in the constants plot, so they are made before the first analysis
let vhigh = 0
let mid_drop = 0
let string_ua = 0
let taps = vector(64)
let code = 0
let residuals = vector(8)
let taus = vector(8)

* tap voltages over every code
op
let vhigh = v(vdd)
let string_ua = i(vsense) * 1e6
while code < 64
  alter vin0 dc = vhigh * (floor(code / 1) - 2 * floor(code / 2))
  alter vin1 dc = vhigh * (floor(code / 2) - 2 * floor(code / 4))
  alter vin2 dc = vhigh * (floor(code / 4) - 2 * floor(code / 8))
  alter vin3 dc = vhigh * (floor(code / 8) - 2 * floor(code / 16))
  alter vin4 dc = vhigh * (floor(code / 16) - 2 * floor(code / 32))
  alter vin5 dc = vhigh * (floor(code / 32) - 2 * floor(code / 64))
  op
  let taps[code] = v(gate)
  let code = code + 1
end
setplot const
let lsb = (taps[0] - taps[63]) / 63
let ideal = taps[0] - lsb * vector(64)
let inl = (ideal - taps) / lsb
let steps = taps[0,62] - taps[1,63]
let dnl = steps / lsb - 1
let inl_worst = vecmax(abs(inl))
let dnl_worst = vecmax(abs(dnl))
let lsb_mv = lsb * 1e3
let vmax = taps[0]
let vmin = taps[63]
let mid_drop = vhigh - taps[32]

* 16-LSB steps: 32-16, 16-0, 0-16, 16-32, 32-48, 48-32, 47-63 and 63-47
save vdac gate
tran 2n 28.5u
let tran_end = vecmax(time)
if tran_end < 28.49u
  echo "Error: transient stopped at $&tran_end s"
  quit 1
end
compose starts values 1.5u 4.5u 7.5u 10.5u 13.5u 16.5u 22.5u 25.5u
compose targets values 16 0 16 32 48 32 63 47
let step = 0
while step < 8
  let start = starts[step]
  let midway = start + 250n
  let compare = start + 500n
  let v_target = taps[targets[step]]
  meas tran v_midway find v(gate) at=$&midway
  meas tran v_compare find v(gate) at=$&compare
  let early = abs(v_midway - v_target)
  let late = abs(v_compare - v_target)
  let residuals[step] = late / lsb
  if late >= early
    echo "Error: step $&step does not settle toward its tap"
    quit 1
  end
  let taus[step] = 250 / ln(early / late)
  let step = step + 1
end
print residuals taus
let residual_worst = vecmax(residuals)
let tau_worst = vecmax(taus)

echo "dac_residual_lsb = $&residual_worst"
echo "dac_tau_ns = $&tau_worst"
echo "dac_lsb_mv = $&lsb_mv"
echo "dac_vmax_v = $&vmax"
echo "dac_vmin_v = $&vmin"
echo "dac_inl_lsb = $&inl_worst"
echo "dac_dnl_lsb = $&dnl_worst"
echo "dac_mid_drop_v = $&mid_drop"
echo "dac_string_ua = $&string_ua"
.endc

.end
