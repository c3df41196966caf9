# The 64-channel column

The column places 64 Moolark channels side by side on a 250 um pitch, each with a discriminator behind its shaper, and calibrates all of them at once from one controller. At enable the controller runs the channel's own ten-cycle search for every channel in parallel. In the same cycles each channel also trims its discriminator threshold against its own shaper baseline, so the 64 thresholds come out equal without a threshold scan. After calibration a hit above the threshold raises that channel's HIT.

```
 IREF ─► moolark_colbias ─ iref[63:0] (2 uA), ithr[63:0] (1:1), ibias[63:0] (0.5 uA) ◄─ ITHR
 IN[k] ─► moolark_pixel[k]: moolark_analog ─ OUT_k ─► moolark_disc ─► HIT[k]
                                 ▲ code_k[5:0], dec_k    ▲ thr_k[5:0], hit_k
 CLK, EN ─► moolark_column_logic: one sequencer, a slice of two 6-bit registers a channel ─► DONE
```

## Pins

| Pin | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V at the pins, fed at both ends of the column |
| IN[63:0] | analog in | sensor electrodes |
| IREF | analog in | 2 uA, sunk by the column and copied to every channel |
| ITHR | analog in | threshold current, sunk by the column and copied 1:1 to every discriminator; 254 nA gives about 16 mV, 1 fC, below the baseline at tt |
| CLK, EN | digital in | as for one channel |
| HIT[63:0] | digital out | high while the channel's OUT is below its threshold |
| DONE | digital out | the whole column calibrated |

## Calibration

The controller (`rtl/moolark_column_cal.sv`, see the logic notes) runs the channel's sequencer once for the column and broadcasts the bit under test. While `cal` is high the shaper's feedback is shorted by a switch inside moolark_shaper, so OUT sits on its baseline (VREF plus the OTA's offset) whatever the CSA's reset and the trim steps do, and the discriminator's threshold current is off. Each discriminator then compares its baseline with VTH = VREF' - R_th I_trim, where VREF' is the discriminator's own buffered copy of VREF and I_trim = (code - 32) I_lsb. At each decision edge a channel's slice keeps the bit of its shared-node code when its comparator says VS is above the target, and keeps the bit of its threshold code when HIT is high, since then VTH is still above the baseline and must come down. After the sixth bit `cal` falls, ITHR's copy starts to flow through R_th, and the threshold sits R_th I_thr below the trip point found, which was within one trim step of the baseline. The switch opens at the same edge, and the shaper's baseline after release is the same DC level, because the shaper is AC-coupled to the CSA.

The threshold's spread over the channels is then the trim's residual (under one step, 0.49 to 0.52 mV), the decision error on the quiet baseline, and the spread of R_th I_thr, from the ITHR copies and R_th. Transient runs are noiseless, so the noise share of each decision is an estimate from .noise and is not in the simulated figures.

## Blocks

| Cell | Written as | Contents |
|---|---|---|
| moolark_disc | xschem leaf | a two-stage VREF buffer (VREF sees a gate only), R_th of 62.5 kOhm from VREF' to VTH, a 6-bit trim of 63 pMOS units of 7.8 nA with a pedestal of 32 units drawn from VREF', a pMOS-input comparator with one gain stage and no positive feedback, a kit inverter and buffer on HIT; ITHR's own current passes R_th, so the discriminator adds no mirror spread |
| moolark_colbias | xschem leaf, typed out by `scripts/gen_colbias.py` | nMOS cascode diodes on IREF and ITHR, and cascoded pMOS mirrors to 64 copies each of IREF (2 uA, 8u/8u), ITHR (1:1, 10u/10u) and IBIAS (0.5 uA, 4u/8u), each copy its own instance |
| moolark_pixel | SPICE | moolark_analog with VREF brought out, moolark_disc, and 0.5 pF of cap_cmim on OUT, the next-stage load that the channel was signed off with and that sets the shaper's noise band |
| moolark_column_logic_N | SPICE, typed out by `scripts/gen_column_logic.py` | the controller in one d_cosim instance, with kit buffers on CLK, EN and DONE and strong ones on CAL and CMP_EN |
| moolark_column_ci, moolark_column_quarterQ | SPICE, typed out by `scripts/gen_column.py` | the pixels, the column bias and the logic on the rails and lines of the column |

### Discriminator

The threshold node VTH is held by the buffer's output stage, a sink with a small pull-up, because VTH only ever takes current in. The trim units steer into VREF' (through R_th, lowering VTH) or straight into VTH, so the buffer's load is the same at every code, and during calibration ITHR is steered straight into VTH for the same reason. Every nMOS copy is cascoded from a stacked IBIAS diode, because the kit's nMOS current rises about 20% from 0.16 to 0.5 V of VDS at these densities. The comparator has separate bias lines for its tail, its output stage and the buffer, because a shared line let each decision move VTH by up to 1.6 mV.

The disc bench (`benches/disc.sp`) runs the discriminator with the shaper and the bias cell as its source, a bench stand-in for the CSA's step, and the controller's input on HIT. It finds the trim by a six-step operating-point search with bench offsets of 0 and plus and minus 4 mV at the disc's input, measures the trip point with a servo, sweeps the trim transfer over all 64 codes, and times HIT for 2 fC. Its rows (disc_...) are the project's own. From `signoff sim signoff/moolark.toml disc --corner tt_1v20_27c,ss_1v08_0c,ff_1v32_70c --samples 0 -j 2` of 2026-12-25 (schematic), except the delay, which is from the disc bench of the CI run of 2026-12-27 (commit ee060fc), after the shaper's gain C1/C2 went from 3.5 to 4.0. That run gives the same figures as the table for every other row that it prints (trip point after trim, threshold, trim step, range, decision time and supply current):

| Figure | tt_1v20_27c | ss_1v08_0c | ff_1v32_70c |
|---|---|---|---|
| trip point before trim, code 32 | +2.11 mV | +0.50 mV | +4.05 mV |
| code found at a bench offset of 0, -4 and +4 mV | 36, 44, 28 | 32, 40, 25 | 40, 48, 32 |
| trip point after trim, worst of the three | 0.14 mV | 0.50 mV | 0.20 mV |
| threshold with ITHR at 254 nA | 15.61 mV | 16.24 mV | 14.50 mV |
| trim step | 0.498 mV | 0.516 mV | 0.491 mV |
| smallest and largest step | 0.999, 1.001 LSB | 0.989, 1.006 LSB | 0.999, 1.001 LSB |
| range from code 32, up and down | 15.4, 15.9 mV | 16.0, 16.5 mV | 15.2, 15.7 mV |
| delay at 2 fC, OUT at the threshold to HIT at half VDD | 67.5 ns | 72.9 ns | 62.4 ns |
| HIT after a move to 0.25 LSB past the trip point | 666 ns | 684 ns | 622 ns |
| supply current, IBIAS and ITHR included | 2.62 uA | 2.47 uA | 2.89 uA |

Over 20 mismatch samples at tt_1v20_27c (`--samples 20`) the untrimmed trip point has a mean of +2.09 mV and a sigma of 1.92 mV (-2.08 to +5.96 mV). The trim's range, 14.6 to 16.7 mV each way over the samples, is 7.6 sigma each way, and after trim every sample's trip point is within 0.50 mV of its baseline. The range rows ask for 9 mV each way: 2.5 sigma beyond the largest systematic offset (4.0 mV at ff_1v32_70c). At ss_1v08_0c with 1.06 V (`--at vdd=1.06`), the supply of a middle channel, every disc row holds.

### Column bias

Each input lands on an nMOS cascode diode over a mirror diode, whose sinks feed the pMOS references. Each bank's reference has several units, so that its gate line to the 64 copies settles faster after enable, and a diode sets the cascode gate. From `signoff sim signoff/moolark.toml colbias --corner tt_1v20_27c,ss_1v08_0c,ff_1v32_70c --samples 2 -j 2` of 2026-12-25, the copy spread (sigma over mean of the 64 copies in one sample, worst over the pin voltages and, for ITHR, over 0.1, 0.3 and 1 uA) is 0.25%, 0.43% and 0.58% for IREF, IBIAS and ITHR at tt_1v20_27c, and at most 0.26%, 0.44% and 0.62% at the other corners (limit 1%). The bias cell draws 197 uA at tt, of which 17.7 uA is its own.

Note that the channel was signed off with 2 uA plus the current of a 10 MOhm source resistance, about 2.1 uA, while the column's copies give 2.0 uA, so each channel in the column runs about 4.6% less bias than in the channel bench.

## Floor plan and rails

The channels sit on a 250 um pitch, an estimate from the drawn CSA as it was then (23,248 um²) and the other leaves; the drawn CSA is now 29,150 um² (184.6 by 158.0 um), and the pitch has not been checked against it again. The column bias, the logic and the drivers of the broadcast lines sit at the end before channel 0. VDD and VSS each run on TopMetal2, 30 um wide, fed from both ends. At the kit's high-resistance corner of 15 mOhm/sq that is 0.125 Ohm a pitch, and with 100 uA a channel the middle channels lose 12.8 mV in all (VDD drop plus VSS rise), within the 20 mV budget. Signal lines are Metal3 at 50 fF a pitch, the broadcast trunks with 51.5 Ohm a pitch.

The column runs in two forms. The CI column holds channels 0, 31, 32 and 63 with the rails' resistance of every pitch and, at each of the other 60 pitches, a DC current source that draws one channel's supply current at the corner, so the middle channels see the full drop; the column bias's copies for those pitches still flow, into the VSS rail at their pitch. The 64-channel column runs as four quarters of 16 simulated channels in the same frame, because ngspice reads an XSPICE instance into a table that holds at most 17 channels of logic (see the logic notes), and two d_cosim instances in one run crash.

## Benches

`benches/column.sp` (CI) and `benches/column_quarterQ.sp` (`make column-full`) are typed out by `scripts/gen_column_bench.py`, and `benches/column.ctl` takes their figures. The bench ramps the supply, IREF and ITHR over 1 us, starts the clock at 19 us and raises EN at 20.3 us, between clock edges. EN waits that long because the column bias's copy lines to the far channels charge slowly: with EN at 2.3 us, channels 31, 32 and 63 trimmed their thresholds on a VTH that was still moving, and channel 63 fired on 0.5 fC (four-channel bench at tt_1v20_27c). The clock runs three cycles past DONE and stops. Every channel then takes hits at 46 and 71 us by its place in the column, each channel of the bench 0.2 us after the one before it (0.6 us over the four-channel bench, 3 us over a quarter), so that no two discriminators release HIT in the same instant (design failures, A mismatch sample of the column stops after its hits):

| Role (channel mod 4 in a quarter; CI channel) | at 46 us | at 71 us |
|---|---|---|
| 0 (channel 0) | 2 fC | 0.5 fC |
| 1 (channel 63) | 0.5 fC | 2 fC |
| 2 (channel 31) | 10 fC | 2 fC |
| 3 (channel 32) | none | 2 fC |

So every channel takes 2 fC once, some take 0.5 fC, one has no hit while its neighbour takes 10 fC, and the 10 fC channel's other neighbour takes 0.5 fC. A channel fails if its shared node is more than 25 mV from its target just after DONE or at the end of the run, if HIT misses its 2 fC (or 10 fC) hit, or if HIT rises anywhere else after DONE. The threshold of a channel is the step of OUT - VTH from the trim code it found, with I_thr off, to the calibrated threshold, taken just before the first, second and last decisions and just before the 2 fC hit; taking OUT with VTH cancels VREF, which both follow while the bias is still settling. The trim's residual of under one step is not in that figure. Its value in electrons uses the channel's own 2 fC peak, taken from the baseline just before the hit. The power per channel is the mean of the simulated channels' own supply power from 35 to 45 us, taken from the column's supply pin, plus a 64th of the column bias and of the logic with its drivers; the DC currents that stand for the channels left out are not in it. The bench checks those stand-ins against the simulated channels' own mean current (row column_standin, at most 5%).

The four-channel bench runs at the sign-off's relative tolerance of 1e-4 with one setting of its own: ngspice lowers the time-step tolerance trtol from 7 to 1 in any circuit with XSPICE devices, and `set xtrtol=7` keeps ngspice's default. At tt_1v20_27c and ff_1v32_70c that run took about 23 minutes (7074 and 7233 time points) against 37 minutes with trtol 1, with the same figures to within 0.01 mV at tt_1v20_27c (vs_err_mv 5.35, channel 0's threshold 16.14 against 16.06 to 16.36 mV over the channels). Looser settings that would have halved the run failed: at a relative tolerance of 1e-3 with trtol 1 the runs at ff_1v32_70c and in mismatch sample 1 at ss_1v08_0c stopped with "timestep too small" at a clock edge at 28 us; at 1e-3 with trtol 7 the run at tt_1v20_27c stopped at 10.1 us during power-up, after steps of 0.9 us while the middle channels' trim units swung their drains by half a volt; and with breakpoints every 0.5 us until EN added, the runs at ss_1v08_0c and in mismatch sample 1 at tt_1v20_27c stopped at 0.3 us, on the supply's ramp, both at 1e-3 with trtol 7 and at 1e-4 with trtol 70. With these settings and the hits at the same instant in every channel, the run of mismatch sample 2 at tt_1v20_27c stopped with "timestep too small" at 71.5 us, just after the second hits (`signoff sim signoff/moolark.toml column --samples 2 -j 4` of 2026-12-26), and later the nominal run at tt_1v20_27c at 71.49 us; with the hits 0.2 us apart all five runs ran to their end (`signoff sim signoff/moolark.toml column --corner tt_1v20_27c,ss_1v08_0c,ff_1v32_70c --samples 2 -j 5` of 2026-12-27). The quarter benches take the same spacing, which no quarter run has had yet. KLU, which had shortened a one-channel run, stopped every run at 10 ns with the sign-off's options. The quarter benches of `make column-full` run at 1e-3 with trtol 1, as in the run recorded below.

## Results

### Four-channel column (CI)

From the sign-off run of CI on 2026-12-27 (`bash .ci/run` on a clean clone of commit ee060fc, `signoff run signoff/moolark.toml`; extracted CSA, the other cells as schematics), whose column runs gave the same figures as `signoff sim signoff/moolark.toml column --corner tt_1v20_27c,ss_1v08_0c,ff_1v32_70c --samples 2 -j 5` of the same day on the same netlists. CI_COLUMN_LAST_LINE

| Figure | tt_1v20_27c | ss_1v08_0c | ff_1v32_70c | tt, mismatch sample 1 | tt, mismatch sample 2 |
|---|---|---|---|---|---|
| channels_failed | 0 | 0 | 0 | 0 | 0 |
| vs_err_mv (worst channel) | 5.15 | 3.17 | 12.25 | 6.39 | 5.27 |
| cal_cycles | 10 | 10 | 10 | 10 | 10 |
| cmp_edges_after_done | 0 | 0 | 0 | 0 | 0 |
| power_per_channel_uw | 114.34 | 93.23 | 137.66 | 116.17 | 115.60 |
| column bias power | 239 uW | 213 uW | 266 uW | 240 uW | 240 uW |
| thresholds, channels 0, 31, 32, 63 | 16.15, 16.14, 16.15, 16.05 mV | 17.47, 19.29, 19.27, 18.36 mV | 14.79, 14.81, 14.82, 15.33 mV | 16.27, 16.30, 16.27, 16.08 mV | 16.34, 16.32, 16.45, 16.24 mV |
| the same in e- (each channel's own 2 fC peak) | 6000, 5916, 5991, 5966 | 6504, 7058, 7177, 6835 | 5631, 5611, 5621, 5832 | 6021, 6010, 6039, 5942 | 6074, 6021, 6114, 6016 |
| threshold_spread_mv | 0.10 | 1.81 | 0.55 | 0.23 | 0.21 |
| supply at the pins of channels 0 and 31 | 1.1996, 1.1879 V | 1.0797, 1.0690 V | 1.3196, 1.3068 V | 1.1996, 1.1879 V | 1.1996, 1.1879 V |
| standin_error_pct | 0.90 | 2.10 | 0.86 | 0.73 | 0.22 |

The thresholds were read at the end of the run; the drift from 15 us after DONE to the end is under 0.06 mV in every run. At tt_1v20_27c the spread, 0.10 mV (about 37 e-) and 0.23 and 0.21 mV in the mismatch samples, is under the ENC of 138.5 e- (0.37 mV) in the same run, as the plan asks for thresholds up to 2 fC. At ss_1v08_0c the middle channels' thresholds sit 1.8 mV (about 670 e-) above channel 0's and channel 63's 0.9 mV above it, with the same code search and no mismatch; the plan states its spread budget at tt only, and the cause is not yet found. The noise share of each trim decision is an estimate from .noise on the disc bench, 0.32 mV rms at tt_1v20_27c (0.64 of a trim step), and is not in these noiseless figures. The power per channel at tt_1v20_27c, 114.3 uW, is within the specification's 120 uW; with the input nMOS in weak inversion each channel's supply current rose by about 3 uA (stand-ins of 93 uA at tt against 90 before).

### 64-channel column (`make column-full`)

`make column-full` at tt_1v20_27c, started on 2026-12-26 from a clone of commit 02e1233 (the earlier design, with the 20u/1u input nMOS and every channel's hits at the same instant; it has not been run since), took 8484 s (2 h 21 min) for the four quarters of 16 channels run side by side on four cores, which shared the eight-core machine with other runs for most of that time. The quarter benches ran at a relative tolerance of 1e-3 with trtol 1, the settings that the four-channel bench has since left for the stops that they caused, and three of the four quarters stopped with "timestep too small":

| Quarter | Channels | Run | Figures (`make column-retake`, with the ctl of this commit, from the waveforms that each run wrote) |
|---|---|---|---|
| 0 | 0 to 15 | complete to 100 us | channels_failed 0, vs_err_mv 4.95 (the worse of just after DONE and at 99.9 us; the run ends long before the shared node settles), cal_cycles 10, thresholds 16.06 to 16.14 mV 15 us after DONE and 16.10 to 16.16 mV at 99.9 us, lowest supply at the pins 1.1914 V, 111.2 uW a channel |
| 1 | 16 to 31 | stopped at 28.0 us, a clock edge during calibration | none |
| 2 | 32 to 47 | stopped at 71.5 us, just after the second hits | cal_cycles 10; thresholds 15 us after DONE 16.07 to 16.25 mV; its channels count as failed, since their later figures cannot be taken |
| 3 | 48 to 63 | stopped at 29.0 us, a clock edge during calibration | none |

So the threshold spread over the 32 channels whose calibration completed (0 to 15 and 32 to 47), read 15 us after DONE without mismatch, is 0.19 mV (16.06 to 16.25 mV, sigma 0.057 mV), rising from the ends towards the middle of the column; over all 64 channels it is not known yet. Quarter 0's thresholds at 99.9 us, after every channel's second hit, spread 0.057 mV. The full column is to be run again with the four-channel bench's settings (pending list, column_full_tt).
