# Crossings

The sign-off corners pair slow MOS with low supply, cold and wcs passives, and fast MOS with high supply, hot and bcs passives. Several figures of the channel follow the MOS and the passives separately, so the pairings that the sign-off corners leave out can be worse than either corner. We run every bench of the sign-off configuration once at six crossings of the specification's ranges.

| Corner | MOS | VDD | Temperature | res, cap, hbt |
|---|---|---|---|---|
| ss_1v32_0c | ss | 1.32 V | 0 C | wcs |
| ff_1v08_70c | ff | 1.08 V | 70 C | bcs |
| tt_1v20_27c_wcs | tt | 1.2 V | 27 C | wcs |
| tt_1v20_27c_bcs | tt | 1.2 V | 27 C | bcs |
| ss_1v08_0c_bcs | ss | 1.08 V | 0 C | bcs |
| ff_1v32_70c_wcs | ff | 1.32 V | 70 C | wcs |

## Configuration

`crossings/moolark_crossings.toml` includes the sign-off configuration, which includes the locked limits, so the cells, the decks, the drawn CSA and every locked row are those of the sign-off. It adds the six corners and rows of its own:

| Row | Figure | Limit | Reason |
|---|---|---|---|
| trim_range, trim_range_op | channel.trim_code, pseudo.trim_code | 4 to 59 | trim code at least four codes from either end (design review, finding 6) |
| peaking_time_2p | pulse.tpeak_2p_ns | 150 to 260 ns | the specification's peaking time with a 2 pF sensor (finding 7) |
| headroom_input, headroom_cascode | linearity.vsd_input_10fc, vsd_cascode_10fc | at least 0.1 V | pMOS headroom at the 10 fC peak (finding 8) |
| csa_droop | csa_droop.csa_droop_mv | -1 to 1 mV | droop 200 ns after 10 fC (finding 2) |
| dac_settling | dac_step.dac_residual_lsb | at most 0.25 LSB | 16-LSB step at the compare instant (finding 4) |
| cmp_decides_up/down_085/120 | cmp.cmp_overdrive_* | 1 | every 1 mV overdrive decided right at 0.85 and 1.2 V (finding 9) |
| cmp_delay | cmp.cmp_delay_ns | at most 500 ns | the half clock period before the logic reads the decision |
| shaper_loop_margin | shaper_loop.pm_shaper_deg | at least 55 deg | the specification's phase margin, shaper alone |

It also holds the mismatch rows of `make mismatch` and `make cmp-offset` (see Mismatch). The file is outside `signoff/`, and CI never runs it.

## Running

`make crossings` runs each bench at the six crossings, one bench after the other:

```
signoff sim crossings/moolark_crossings.toml BENCH --corner ss_1v32_0c,ff_1v08_70c,tt_1v20_27c_wcs,tt_1v20_27c_bcs,ss_1v08_0c_bcs,ff_1v32_70c_wcs --samples 0 -j N --out build/crossings/BENCH
```

for BENCH in pseudo, csa_droop, shaper_loop, dac_step, cmp, stability, pulse, noise, linearity and channel, where N is SIGNOFF_JOBS (2 by default), and then writes `build/crossings/table.md` with signoff's tables and one table of every row at every crossing (`python3 -m moolark.summary corners`). It goes on past a bench that misses and fails at the end, naming the benches that missed.

## Results

All figures are from `make crossings SIGNOFF_JOBS=3` of 2026-12-27 on the circuits as committed in ee060fc (the input nMOS at 200u/0.13u with its own cascode reference of 35k, the shaper's gain C1/C2 at 4.0), on the extracted CSA with the other cells as schematics. signoff's status column reads "met on the schematic" in these runs, because the shaper, bias, DAC and comparator have no layout. The run took 6127 s beside CI and other runs, and ended with `crossings missed or failed in: channel`, for the two typical-only rows explained below. Every row of the specification is met at every crossing.

| Row | Limit | ss_1v32_0c | ff_1v08_70c | tt_1v20_27c_wcs | tt_1v20_27c_bcs | ss_1v08_0c_bcs | ff_1v32_70c_wcs |
|---|---|---|---|---|---|---|---|
| trim_range (channel), code | 4 to 59 | 32 | 33 | 34 | 31 | 46 | 26 |
| trim_range_op (.op search), code | 4 to 59 | 33 | 33 | 34 | 31 | 46 | 26 |
| enc, e- | at most 200 | 125.5 | 161.8 | 137.3 | 141.5 | 124.2 | 158.2 |
| enc_stretch, e- (stretch) | at most 120 | 125.5, missed | 161.8, missed | 137.3, missed | 141.5, missed | 124.2, missed | 158.2, missed |
| peaking_time, ns | 150 to 260 | 211.4 | 163.7 | 215.8 | 159.6 | 162.4 | 214.5 |
| peaking_time_2p, ns | 150 to 260 | 217.6 | 169.2 | 222.2 | 165.2 | 168.3 | 220.7 |
| inl, % | at most 1.0 | 0.200 | 0.331 | 0.219 | 0.224 | 0.133 | 0.457 |
| headroom_input, V | at least 0.1 | 0.222 | 0.190 | 0.215 | 0.194 | 0.155 | 0.249 |
| headroom_cascode, V | at least 0.1 | 0.294 | 0.301 | 0.268 | 0.309 | 0.143 | 0.451 |
| pm_amplifier 0.5 pF, deg | at least 55 | 99.0 | 115.2 | 102.3 | 109.6 | 106.8 | 107.2 |
| pm_amplifier 1 pF, deg | at least 55 | 106.6 | 129.7 | 111.1 | 121.2 | 117.4 | 117.6 |
| pm_amplifier 2 pF, deg | at least 55 | 119.7 | 158.2 | 127.2 | 142.6 | 135.1 | 138.6 |
| pm_shaper, deg | at least 55 | 105.3 | 108.9 | 106.1 | 108.0 | 109.0 | 105.8 |
| shared_node, mV | at most 25 | 3.85 | 12.20 | 5.70 | 4.00 | 1.44 | 11.93 |
| shared_node_stretch, mV (stretch) | at most 10 | 3.85 | 12.20, missed | 5.70 | 4.00 | 1.44 | 11.93, missed |
| calibration_cycles | at most 12 | 10 | 10 | 10 | 10 | 10 | 10 |
| comparator_stopped, edges | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| function, mV | at least 25 | 34.1 | 32.3 | 32.3 | 35.3 | 37.0 | 29.9 |
| pseudo_resistor, GOhm | at least 1 | 1.077 | 1.673 | 1.219 | 1.225 | 1.303 | 1.388 |
| csa_droop, mV | -1 to 1 | -0.004 | -0.007 | -0.004 | -0.008 | -0.008 | -0.004 |
| dac_settling, LSB | at most 0.25 | 2.7e-5 | 2.2e-5 | 2.0e-5 | 1.7e-5 | 1.4e-5 | 3.0e-5 |
| cmp_decides (four rows) | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| cmp_delay, ns | at most 500 | 27.3 | 9.2 | 9.6 | 10.0 | 11.0 | 18.7 |
| shaper_loop_margin, deg | at least 55 | 107.8 | 110.9 | 108.8 | 110.4 | 110.5 | 109.4 |

Two locked rows hold at typical only, because the specification gives them there: power and function_typical. signoff's `--corner` puts every row at the corners it names, so it judged them at the crossings too and reported the channel bench as missing both at ff_1v32_70c_wcs (133.8 uW against 120, and 29.9 mV against 30 to 60). These are not misses of the specification. The power at the crossings is 119.5, 101.1, 110.7, 109.6, 89.1 and 133.8 uW in the order of the table.

### Close to a limit

The shared-node error at the fast crossings (12.2 and 11.9 mV at ff_1v08_70c and ff_1v32_70c_wcs) is the row closest to its limit, 25 mV. It is mostly the settled shift from the pMOS gate current (8.8 and 8.6 pA in the pseudo bench) through the pseudo-resistor: VS is within 2.8 mV of its target at DONE at every crossing. The ENC is at most 161.8 e- (ff_1v08_70c), 38 e- under 200, and the INL at most 0.46% (ff_1v32_70c_wcs), where the CSA output rests lowest. The pMOS cascode keeps 0.143 V at the 10 fC peak at ss_1v08_0c_bcs, the least of any crossing, against 0.1 V.

The trim code spans 26 to 46 over the crossings. Before the DAC string was hung from the pMOS replica, the crossings gave 7 to 60.

### Other figures

Printed by the same runs, with no row:

| Figure | ss_1v32_0c | ff_1v08_70c | tt_1v20_27c_wcs | tt_1v20_27c_bcs | ss_1v08_0c_bcs | ff_1v32_70c_wcs |
|---|---|---|---|---|---|---|
| baseline error at DONE + 1 us, % of the 2 fC peak | -0.09 | 1.36 | 0.03 | 0.24 | -0.43 | 3.74 |
| baseline error at DONE + 5 us, % | -0.08 | -0.38 | -0.22 | -0.11 | 0.05 | -1.10 |
| time from DONE until the baseline stays within 1%, us | 0 | 1.34 | 0 | 0 | 0.38 | 7.29 |
| comparator offset, 0.85 V / 1.2 V common mode, mV | 0.118 / 0.139 | 0.119 / 0.440 | 0.139 / 0.179 | 0.119 / 0.159 | 0.119 / 0.179 | 0.118 / 0.119 |
| comparator idle current, 0.85 V / 1.2 V, nA | 0.33 / 0.33 | 18.4 / 18.6 | 0.81 / 0.77 | 0.81 / 0.77 | 0.26 / 0.15 | 21.4 / 21.6 |
| pMOS gate current, pA | 1.45 | 8.81 | 3.38 | 3.43 | 1.55 | 8.61 |
| 2 fC amplitude with 2 pF (pulse bench), mV | 30.9 | 27.3 | 28.7 | 30.4 | 32.5 | 26.1 |
| amplifier loop gain at 1 MHz with 2 pF, dB | 7.1 | 1.7 | 5.4 | 3.7 | 5.1 | 3.1 |

The comparator's hysteresis is one step of the finest ramp (0.02 mV) at every crossing.

## Run times

| Bench | Six crossings, three at a time |
|---|---|
| pseudo | 184 s |
| csa_droop | 461 s |
| shaper_loop | 3 s |
| dac_step | 193 s |
| cmp | 656 s |
| stability | 510 s |
| pulse | 518 s |
| noise | 410 s |
| linearity | 1543 s |
| channel | 1649 s |
| make crossings | 6127 s |

The machine ran the four-channel column bench, CI and other runs beside it on the other cores, with more runs than cores for most of that time.

## Not run

The crossings run no mismatch, except the channel at ff_1v08_70c in `make mismatch`, whose record predates the present design (Mismatch, Channel). The logic and flow benches have no corners and the model bench runs at the sign-off corners only, so none of them ran here. The study benches (noise_breakdown, reset_trade and the datasheet's studies) were not run at the crossings.
