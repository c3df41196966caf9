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
signoff sim crossings/moolark_crossings.toml BENCH --corner ss_1v32_0c,ff_1v08_70c,tt_1v20_27c_wcs,tt_1v20_27c_bcs,ss_1v08_0c_bcs,ff_1v32_70c_wcs --samples 0 -j 3 --out build/crossings/BENCH
```

for BENCH in pseudo, csa_droop, shaper_loop, dac_step, cmp, stability, pulse, noise, linearity and channel, and then writes `build/crossings/table.md` with signoff's tables and one table of every row at every crossing (`python3 -m moolark.summary corners`). It goes on past a bench that misses and fails at the end, naming the benches that missed.

## Results

All figures are from `make crossings SIGNOFF_JOBS=3` of 2026-12-25, on the extracted CSA with the other cells as schematics. signoff's status column reads "met on the schematic" in these runs, because the shaper, bias, DAC and comparator have no layout. The run took 4261 s and ended with `crossings missed or failed in: linearity channel`. The pulse, linearity and noise benches then stepped at 0.2 ns; they now step at 1 ns, which moved the 8 and 10 fC peaks at ff_1v32_70c by 0.2% in a check on a copy of the linearity deck, and the crossings were not rerun after that change.

| Row | Limit | ss_1v32_0c | ff_1v08_70c | tt_1v20_27c_wcs | tt_1v20_27c_bcs | ss_1v08_0c_bcs | ff_1v32_70c_wcs |
|---|---|---|---|---|---|---|---|
| trim_range (channel), code | 4 to 59 | 31 | 31 | 33 | 29 | 42 | 24 |
| trim_range_op (.op search), code | 4 to 59 | 31 | 31 | 33 | 29 | 42 | 24 |
| enc, e- | at most 200 | 147.9 | 189.7 | 156.7 | 165.6 | 152.8 | 181.0 |
| enc_stretch, e- (stretch) | at most 120 | 147.9, missed | 189.7, missed | 156.7, missed | 165.6, missed | 152.8, missed | 181.0, missed |
| peaking_time, ns | 150 to 260 | 216.9 | 167.0 | 220.6 | 163.6 | 166.7 | 217.7 |
| peaking_time_2p, ns | 150 to 260 | 228.3 | 175.9 | 232.2 | 173.6 | 176.9 | 226.8 |
| inl, % | at most 1.0 | 0.139 | 0.531 | 0.170 | 0.177 | 0.096 | **1.100, missed** |
| headroom_input, V | at least 0.1 | 0.281 | 0.237 | 0.269 | 0.244 | 0.201 | 0.311 |
| headroom_cascode, V | at least 0.1 | 0.281 | 0.227 | 0.225 | 0.269 | 0.143 | 0.368 |
| pm_amplifier 0.5 pF, deg | at least 55 | 97.8 | 111.4 | 98.9 | 104.7 | 104.5 | 107.6 |
| pm_amplifier 1 pF, deg | at least 55 | 106.4 | 128.2 | 108.1 | 117.3 | 117.0 | 121.0 |
| pm_amplifier 2 pF, deg | at least 55 | 121.7 | 158.8 | 124.9 | 140.1 | 138.3 | 155.6 |
| pm_shaper, deg | at least 55 | 100.2 | 103.4 | 100.9 | 102.3 | 103.3 | 100.8 |
| shared_node, mV | at most 25 | 2.42 | 10.44 | 3.76 | 3.11 | 0.75 | 13.35 |
| shared_node_stretch, mV (stretch) | at most 10 | 2.42 | 10.44, missed | 3.76 | 3.11 | 0.75 | 13.35, missed |
| calibration_cycles | at most 12 | 10 | 10 | 10 | 10 | 10 | 10 |
| comparator_stopped, edges | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| function, mV | at least 25 | 31.4 | 29.6 | 30.6 | 33.3 | 33.7 | 26.1 |
| pseudo_resistor, GOhm | at least 1 | 1.074 | 1.614 | 1.206 | 1.212 | 1.296 | 1.346 |
| csa_droop, mV | -1 to 1 | -0.008 | -0.013 | -0.008 | -0.014 | -0.014 | -0.007 |
| dac_settling, LSB | at most 0.25 | 2.7e-5 | 2.2e-5 | 2.0e-5 | 1.7e-5 | 1.4e-5 | 3.0e-5 |
| cmp_decides (four rows) | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| cmp_delay, ns | at most 500 | 27.3 | 9.2 | 9.6 | 10.0 | 11.0 | 18.7 |
| shaper_loop_margin, deg | at least 55 | 103.5 | 108.0 | 104.5 | 106.8 | 107.0 | 105.0 |

Two locked rows hold at typical only, because the specification gives them there: power and function_typical. signoff's `--corner` puts every row at the corners it names, so it judged them at the crossings too and reported the channel bench as missing both at ff_1v32_70c_wcs (130.2 uW against 120, and 26.1 mV against 30 to 60). These are not misses of the specification. The power at the crossings is 116.3, 98.5, 107.7, 106.7, 86.6 and 130.2 uW in the order of the table.

### The one miss

INL at ff_1v32_70c_wcs is 1.10% of full scale against the specification's 1.0%. The 2 fC amplitude is also lowest there (26.1 mV in the channel, 21.6 mV with 2 pF in the pulse bench). The peaks of that run (`peaks.txt`) give a gain that rises with charge, from 12.6 mV/fC at 0.5 fC to 14.5 mV/fC at 10 fC, so the nonlinearity is an expansion, not clipping. The gain rises with charge at every corner, but by 1.7 to 2.7% at the other crossings against 8% at ff_1v08_70c and 15% here. Two causes were candidates. The reset works in its linear region for small hits and saturates for large ones, and at the fast corners its time constant is shortest while the wcs passives lengthen the peaking time. The CSA output also sits lowest here (0.29 V, set by the input nMOS's VGS), so the nMOS cascode stack below it has the least room, and its output resistance and the loop gain rise as the output rises with a hit. To tell them apart we ran edited copies of this crossing's linearity deck (1 ns steps, with a bench current at the reset's hold node as in the reset_trade bench) on 2026-12-25. The INL was 1.02% with the hold current 10 nA lower, 1.10% as built (the same as with 0.2 ns steps) and 1.22% with it 20 nA higher. The reset is therefore part of the cause, but with the lower hold the gain still rises by 14% from 0.5 to 10 fC, so most of the expansion comes from the amplifier itself. This crossing is not mended in this issue and stands in the pending list with its figure. At the sign-off corner ff_1v32_70c (bcs passives) the INL is 0.69% in the sign-off run of 2026-12-25.

### Close to a limit

The ENC at ff_1v08_70c is 189.7 e-, 10.3 e- under 200, on the extracted CSA. The shared-node error at the fast crossings (10.4 and 13.4 mV) is mostly the settled shift from the pMOS gate current (8.2 and 8.1 pA in the pseudo bench) through the pseudo-resistor. The pMOS cascode keeps 0.143 V at the 10 fC peak at ss_1v08_0c_bcs, the least of any crossing, against 0.1 V.

The trim code spans 24 to 42 over the crossings. Before the DAC string was hung from the pMOS replica, the same crossings gave 7 to 60.

### Other figures

Printed by the same runs, with no row:

| Figure | ss_1v32_0c | ff_1v08_70c | tt_1v20_27c_wcs | tt_1v20_27c_bcs | ss_1v08_0c_bcs | ff_1v32_70c_wcs |
|---|---|---|---|---|---|---|
| baseline error at DONE + 1 us, % of the 2 fC peak | 0.07 | 1.53 | 0.17 | 0.39 | -0.21 | 2.44 |
| baseline error at DONE + 5 us, % | -0.03 | -0.38 | -0.12 | -0.05 | -0.06 | -0.69 |
| time from DONE until the baseline stays within 1%, us | 0 | 1.34 | 0 | 0 | 0 | 1.82 |
| comparator offset, 0.85 V / 1.2 V common mode, mV | 0.118 / 0.139 | 0.119 / 0.440 | 0.139 / 0.180 | 0.119 / 0.159 | 0.119 / 0.179 | 0.118 / 0.119 |
| comparator idle current, 0.85 V / 1.2 V, nA | 0.33 / 0.33 | 18.4 / 18.6 | 0.81 / 0.77 | 0.81 / 0.77 | 0.26 / 0.15 | 21.4 / 21.6 |
| pMOS gate current, pA | 1.36 | 8.21 | 3.14 | 3.16 | 1.41 | 8.05 |
| 2 fC amplitude with 2 pF (pulse bench), mV | 27.9 | 24.2 | 27.0 | 28.3 | 28.8 | 21.6 |

The comparator's hysteresis is one step of the finest ramp (0.02 mV) at every crossing.

## Run times

| Bench | Six crossings, three at a time |
|---|---|
| pseudo | 51 s |
| csa_droop | 107 s |
| shaper_loop | 2 s |
| dac_step | 87 s |
| cmp | 378 s |
| stability | 536 s |
| pulse | 396 s |
| noise | 542 s |
| linearity | 1291 s |
| channel | 871 s |
| make crossings | 4261 s |

The machine also ran `make mismatch` with four cores during this run.

## Not run

The crossings run no mismatch, except the channel at ff_1v08_70c in `make mismatch`. The model, logic and flow rows have no bench yet and were not run. The study benches (noise_breakdown, reset_trade) were not run at the crossings.
