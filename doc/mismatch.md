# Mismatch

Calibration trims the shared node VS to its target at every enable, so device mismatch in the CSA, the bias, the DAC and the target moves the trim code rather than VS. What calibration cannot remove is the comparator's own offset, the DAC's 2.5 mV step, and the shift after the switches open (the pMOS gate current through the pseudo-resistor). The specification holds the shared node within 25 mV of its target in every mismatch run. The sign-off configuration runs ten samples at typical. We also run 50 at tt_1v20_27c and 20 at ff_1v08_70c, the crossing with fast MOS, hot and low supply, and ten of the comparator bench alone for its offset.

## How samples are drawn

`signoff sim CONFIG BENCH --corner CORNER --samples N` runs the rows that have `samples` with N samples at that corner, and the nominal deck as well. Sample k is a deck of its own with the kit's mismatch libraries of that corner and `.option seed=k`, so a sample's draw is fixed by its number and a rerun gives the same figures. The crossings configuration holds the sample rows next to the locked shared_node_mismatch row:

| Row | Figure | Limit |
|---|---|---|
| shared_node_mismatch (locked) | channel.vs_err_mv | at most 25 mV |
| trim_range_mismatch | channel.trim_code | 4 to 59 |
| calibration_cycles_mismatch | channel.cal_cycles | at most 12 |
| cmp_offset_085, cmp_offset_120 | cmp.cmp_offset_085_mv, cmp_offset_120_mv | -8 to 8 mV |
| cmp_offset_sigma_085, cmp_offset_sigma_120 | the same, with statistic = "sigma" | at most 2 mV |

## Channel

`make mismatch` runs the channel bench (the whole circuit with its logic through d_cosim) over the samples and summarises signoff's `spec/values.csv`:

```
signoff sim crossings/moolark_crossings.toml channel --corner tt_1v20_27c --samples 50 -j 4 --out build/mismatch/tt_1v20_27c
signoff sim crossings/moolark_crossings.toml channel --corner ff_1v08_70c --samples 20 -j 4 --out build/mismatch/ff_1v08_70c
python3 -m moolark.summary samples --row shared_node_mismatch=high --row trim_range_mismatch=high --row calibration_cycles_mismatch=high build/mismatch/tt_1v20_27c/spec/values.csv build/mismatch/ff_1v08_70c/spec/values.csv
```

Results of `make mismatch SIGNOFF_JOBS=4` of 2026-12-25, on the extracted CSA with the other cells as schematics, 4782 s in all (the machine ran `make crossings` beside it). This run was made on an earlier design, with the 20u/1u input nMOS and the bias cell's cascode reference at 60k, before the reference went to 55k and before the input nMOS went to weak inversion with a cascode reference of its own. It has not been repeated on the present design, because 70 channel runs take longer than the time that was left. The ten mismatch samples of the sign-off run were made on the present design and are quoted in the README:

| Row | Corner | Samples | Mean | Sigma | Lowest (sample) | Highest (sample) | Spread | Nominal |
|---|---|---|---|---|---|---|---|---|
| shared node, mV | tt_1v20_27c | 50 | 4.59 | 1.35 | 1.90 (34) | 9.07 (8) | 7.17 | 3.55 |
| shared node, mV | ff_1v08_70c | 20 | 12.78 | 1.92 | 9.18 (13) | 16.67 (18) | 7.49 | 10.44 |
| trim code | tt_1v20_27c | 50 | 30.1 | 2.95 | 24 (29) | 36 (39) | 12 | 31 |
| trim code | ff_1v08_70c | 20 | 29.4 | 2.26 | 26 (7) | 34 (16) | 8 | 31 |
| calibration cycles | tt_1v20_27c | 50 | 10 | 0 | 10 | 10 | 0 | 10 |
| calibration cycles | ff_1v08_70c | 20 | 10 | 0 | 10 | 10 | 0 | 10 |

Every sample calibrates. The worst shared-node error, 16.7 mV at ff_1v08_70c (sample 18), is within the specification's 25 mV, and the trim code stays at least 20 codes from either end. At ff_1v08_70c the settled error is mostly the gate-current shift: VS is within 3.7 mV of its target at DONE in every sample, and the pMOS gate then moves 12.5 to 17.7 mV away from VDAC through the pseudo-resistor. Over the samples the 2 fC amplitude stays within 31.6 to 32.3 mV at typical and 29.1 to 29.9 mV at ff_1v08_70c, and the power within 104.4 to 110.2 uW and 96.1 to 99.5 uW.

The target ended with `mismatch missed or failed in: ff_1v08_70c`. At that corner signoff judged two rows that do not apply there, function_typical (a typical-only row of the specification: 29.6 mV against 30 to 60) and the stretch row of the shared node (10.4 mV against 10). No row that applies was missed.

## Comparator offset

The comparator bench finds the trip point at 0.85 V and 1.2 V common mode with three ramps, each 25 decisions up and 25 down on the 1 MHz clock: over +-12.5 mV (1 mV a decision), then +-1.25 mV (0.1 mV) and +-0.25 mV (0.02 mV) about the trip point found before. The offset is the mean of the up and down trip points of the last ramp, and the hysteresis their difference. `make cmp-offset` runs it over ten samples at typical:

```
signoff sim crossings/moolark_crossings.toml cmp --corner tt_1v20_27c --samples 10 -j 3 --out build/cmp_offset/run
python3 -m moolark.summary samples --row cmp_offset_085=magnitude --row cmp_offset_120=magnitude build/cmp_offset/run/spec/values.csv
```

Results of `make cmp-offset SIGNOFF_JOBS=3` of 2026-12-25 (schematic comparator, with its CLR input), 734 s:

| Common mode | Sigma | Mean | Lowest (sample) | Highest (sample) | Spread | Nominal |
|---|---|---|---|---|---|---|
| 0.85 V | 1.49 mV | -0.065 mV | -2.52 mV (5) | 2.32 mV (7) | 4.84 mV | 0.129 mV |
| 1.2 V | 1.47 mV | -0.033 mV | -2.41 mV (5) | 2.37 mV (7) | 4.78 mV | 0.159 mV |

Both sigma rows are met (at most 2 mV, the comparator's share of the shared-node budget), and every sample is within 8 mV. The offsets at 0.85 V are 0.96, -0.41, -1.24, 1.44, -2.52, -1.56, 2.32, 0.56, -0.76 and 0.56 mV (samples 1 to 10). Ten samples fix a sigma only to about 24% (one standard error), so 2 mV is about one and a half standard errors above the figure. Every sample decides every 1 mV overdrive right at both common modes, the hysteresis is one or two steps of the last ramp (0.02 to 0.04 mV), and the slowest decision of any sample takes 15.9 ns.

## Not run

No mismatch run was made at ss_1v08_0c or at the other crossings, and the block benches other than the channel and the comparator were not run with mismatch. `make mismatch` has not been run on the present design (see Channel).
