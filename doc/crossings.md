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
signoff sim crossings/moolark_crossings.toml BENCH --corner ss_1v32_0c,ff_1v08_70c,tt_1v20_27c_wcs,tt_1v20_27c_bcs,ss_1v08_0c_bcs,ff_1v32_70c_wcs --samples 0 -j 4 --out build/crossings/BENCH
```

for BENCH in pseudo, csa_droop, shaper_loop, dac_step, cmp, stability, pulse, noise, linearity and channel, and then writes `build/crossings/table.md` with signoff's tables and one table of every row at every crossing (`python3 -m moolark.summary corners`). It goes on past a bench that misses and fails at the end, naming the benches that missed.

## Results

All figures are from `make crossings SIGNOFF_JOBS=4` of 2026-12-25, on the extracted CSA with the other cells as schematics and the bias cell's cascode reference at 55k. signoff's status column reads "met on the schematic" in these runs, because the shaper, bias, DAC and comparator have no layout. The run took 2770 s and ended with `crossings missed or failed in: channel`, for the two typical-only rows explained below. Every row of the specification is met at every crossing.

| Row | Limit | ss_1v32_0c | ff_1v08_70c | tt_1v20_27c_wcs | tt_1v20_27c_bcs | ss_1v08_0c_bcs | ff_1v32_70c_wcs |
|---|---|---|---|---|---|---|---|
| trim_range (channel), code | 4 to 59 | 30 | 30 | 32 | 28 | 41 | 23 |
| trim_range_op (.op search), code | 4 to 59 | 30 | 30 | 32 | 28 | 41 | 23 |
| enc, e- | at most 200 | 148.1 | 193.3 | 157.2 | 167.3 | 154.0 | 180.2 |
| enc_stretch, e- (stretch) | at most 120 | 148.1, missed | 193.3, missed | 157.2, missed | 167.3, missed | 154.0, missed | 180.2, missed |
| peaking_time, ns | 150 to 260 | 216.9 | 166.9 | 220.6 | 163.6 | 166.6 | 218.2 |
| peaking_time_2p, ns | 150 to 260 | 228.4 | 175.6 | 232.2 | 173.4 | 176.7 | 228.0 |
| inl, % | at most 1.0 | 0.142 | 0.532 | 0.174 | 0.208 | 0.125 | 0.856 |
| headroom_input, V | at least 0.1 | 0.283 | 0.239 | 0.271 | 0.245 | 0.202 | 0.313 |
| headroom_cascode, V | at least 0.1 | 0.281 | 0.229 | 0.225 | 0.270 | 0.144 | 0.367 |
| pm_amplifier 0.5 pF, deg | at least 55 | 97.9 | 112.0 | 99.1 | 105.3 | 105.0 | 105.7 |
| pm_amplifier 1 pF, deg | at least 55 | 106.5 | 129.4 | 108.3 | 118.3 | 117.7 | 118.2 |
| pm_amplifier 2 pF, deg | at least 55 | 122.0 | 157.2 | 125.3 | 142.1 | 139.9 | 146.9 |
| pm_shaper, deg | at least 55 | 100.1 | 103.4 | 100.9 | 102.3 | 103.2 | 100.7 |
| shared_node, mV | at most 25 | 2.62 | 10.89 | 4.03 | 3.55 | 1.17 | 13.85 |
| shared_node_stretch, mV (stretch) | at most 10 | 2.62 | 10.89, missed | 4.03 | 3.55 | 1.17 | 13.85, missed |
| calibration_cycles | at most 12 | 10 | 10 | 10 | 10 | 10 | 10 |
| comparator_stopped, edges | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| function, mV | at least 25 | 31.3 | 29.0 | 30.4 | 32.9 | 33.4 | 26.9 |
| pseudo_resistor, GOhm | at least 1 | 1.074 | 1.611 | 1.205 | 1.211 | 1.296 | 1.343 |
| csa_droop, mV | -1 to 1 | -0.008 | -0.013 | -0.008 | -0.014 | -0.014 | -0.008 |
| dac_settling, LSB | at most 0.25 | 2.7e-5 | 2.2e-5 | 2.0e-5 | 1.7e-5 | 1.4e-5 | 3.0e-5 |
| cmp_decides (four rows) | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| cmp_delay, ns | at most 500 | 27.3 | 9.2 | 9.6 | 10.0 | 11.0 | 18.7 |
| shaper_loop_margin, deg | at least 55 | 103.5 | 108.0 | 104.5 | 106.8 | 107.0 | 105.0 |

Two locked rows hold at typical only, because the specification gives them there: power and function_typical. signoff's `--corner` puts every row at the corners it names, so it judged them at the crossings too and reported the channel bench as missing both at ff_1v32_70c_wcs (129.7 uW against 120, and 26.9 mV against 30 to 60). These are not misses of the specification. The power at the crossings is 115.8, 98.2, 107.3, 106.4, 86.2 and 129.7 uW in the order of the table.

### The INL at the fast crossing with wcs passives

The first run of the crossings, with the cascode reference at 60k, gave an INL of 1.10% at ff_1v32_70c_wcs, over the specification's 1.0%. The gain rose with charge there from 12.6 to 14.5 mV/fC between 0.5 and 10 fC, against 1.7 to 2.7% at most other crossings. An operating point at that crossing showed why. The CSA output sits lowest there (0.29 V, set by the input nMOS's VGS), and the input drain sat at 0.20 V, which left the nMOS cascode 0.09 V and put it in its linear region. As the output rose with a hit the cascode's output resistance and the loop gain rose with it.

We ran edited copies of this crossing's linearity deck first. 10 nA less reset hold gave 1.02%, so the reset was only a small part of it. A bench current of 0.5 or 1 uA pulled from the cascode gate gave 0.62% and 0.58%, which confirmed the cascode. The fix lowers the cascode reference resistor in the bias cell, which sets the input drain. It trades the cascode's room against the input device's, so we ran the noise bench at the fast corners and the linearity bench at this crossing for three values (single-corner `signoff sim` runs of 2026-12-25, extracted CSA):

| Cascode reference | INL at ff_1v32_70c_wcs | ENC at ff_1v32_70c | ENC at ff_1v08_70c |
|---|---|---|---|
| 60k (first cut) | 1.10% | 187.8 e- | 189.7 e- |
| 40k | not run | 203.6 e-, missed | not run |
| 50k | 0.69% | 192.5 e- | 199.0 e- |
| 55k (taken) | 0.86% | 189.7 e- | 193.3 e- |

At 40k the input drain fell to 0.11 V at ff and the input nMOS lost transconductance, so the ENC broke the specification's 200 e-. We took 55k, which leaves 0.14% of INL margin at this crossing and 6.7 e- of ENC margin at ff_1v08_70c.

### Close to a limit

The ENC at ff_1v08_70c is 193.3 e-, 6.7 e- under 200, on the extracted CSA. The INL at ff_1v32_70c_wcs is 0.86% against 1.0%. The shared-node error at the fast crossings (10.9 and 13.9 mV) is mostly the settled shift from the pMOS gate current (8.2 and 8.0 pA in the pseudo bench) through the pseudo-resistor. The pMOS cascode keeps 0.144 V at the 10 fC peak at ss_1v08_0c_bcs, the least of any crossing, against 0.1 V.

The trim code spans 23 to 41 over the crossings. Before the DAC string was hung from the pMOS replica, the same crossings gave 7 to 60.

### Other figures

Printed by the same runs, with no row:

| Figure | ss_1v32_0c | ff_1v08_70c | tt_1v20_27c_wcs | tt_1v20_27c_bcs | ss_1v08_0c_bcs | ff_1v32_70c_wcs |
|---|---|---|---|---|---|---|
| baseline error at DONE + 1 us, % of the 2 fC peak | -0.05 | 1.72 | 0.07 | 0.33 | -0.12 | 3.05 |
| baseline error at DONE + 5 us, % | -0.08 | -0.52 | -0.18 | -0.10 | -0.03 | -0.84 |
| time from DONE until the baseline stays within 1%, us | 0 | 1.56 | 0 | 0 | 0 | 2.00 |
| comparator offset, 0.85 V / 1.2 V common mode, mV | 0.118 / 0.139 | 0.119 / 0.440 | 0.139 / 0.180 | 0.119 / 0.159 | 0.119 / 0.179 | 0.118 / 0.119 |
| comparator idle current, 0.85 V / 1.2 V, nA | 0.33 / 0.33 | 18.4 / 18.6 | 0.81 / 0.77 | 0.81 / 0.77 | 0.26 / 0.15 | 21.4 / 21.6 |
| pMOS gate current, pA | 1.35 | 8.17 | 3.11 | 3.13 | 1.40 | 8.00 |
| 2 fC amplitude with 2 pF (pulse bench), mV | 27.9 | 23.7 | 26.8 | 27.8 | 28.4 | 22.6 |
| amplifier loop gain at 1 MHz with 2 pF, dB | 7.2 | 1.2 | 6.4 | 4.4 | 4.8 | 2.2 |

The comparator's hysteresis is one step of the finest ramp (0.02 mV) at every crossing.

## Run times

| Bench | Six crossings, four at a time |
|---|---|
| pseudo | 83 s |
| csa_droop | 256 s |
| shaper_loop | 2 s |
| dac_step | 104 s |
| cmp | 386 s |
| stability | 343 s |
| pulse | 264 s |
| noise | 121 s |
| linearity | 765 s |
| channel | 446 s |
| make crossings | 2770 s |

The machine also ran other work on four cores during this run.

## Not run

The crossings run no mismatch, except the channel at ff_1v08_70c in `make mismatch`, whose record predates the cascode reference at 55k. The logic and flow benches have no corners and the model bench runs at the sign-off corners only, so none of them ran here. The study benches (noise_breakdown, reset_trade and the datasheet's studies) were not run at the crossings.
