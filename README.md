# Moolark

Moolark is a readout channel and a 64-channel column of them for a hybrid-pixel X-ray chip on IHP SG13G2: a self-calibrating charge-sensitive amplifier (CSA) followed by a CR-RC shaper, delivered as hard IP for analog designers. It runs from one 1.2 V supply (1.08 to 1.32 V, 0 to 70 C) on sg13_lv devices and reads a 1 pF sensor with 100 pA of leakage at about 200 ns peaking.

The CSA is a cascoded current-reuse inverter. Its input nMOS runs in weak inversion, while its input pMOS runs in moderate inversion (inversion coefficient 4 to 8), short of the weak inversion that the specification names: a pMOS wide enough for it leaks so much gate current through the pseudo-resistor that the shared node ends far from its target (design failures, Input inversion). The nMOS gate is the input, and the pMOS gate is AC-coupled through C_c and biased from a 6-bit trim DAC through a MOS pseudo-resistor. At enable, a successive-approximation search (SystemVerilog, run inside ngspice through d_cosim and Verilator) trims the DAC until the shared source node VS of the two input devices sits at its target, so the top current source keeps its headroom at every corner. The code found is held until EN falls and does not follow the supply, so EN must be raised again after the supply has changed. The calibration switches open one cycle before DONE rises, the comparator clock stops and its latch is cleared, and the channel accepts charge. The CSA is drawn in Magic and every row is simulated with its extracted netlist. The design notes in `doc/` explain the choices, with the noise trade and the reset.

The column places 64 channels on a 250 um pitch, each with a discriminator (moolark_disc) behind its shaper, on supply rails fed from both ends, with one column bias (moolark_colbias) and one calibration controller (`rtl/moolark_column_cal.sv`). At enable the controller runs the channel's search once for the whole column and broadcasts the bit under test; in the same ten cycles each channel trims its shared node and, with the shaper's feedback shorted, its discriminator threshold against its own baseline, so the 64 thresholds come out equal without a threshold scan. The column is first-cut transistors at this stage: its discriminator is a schematic, and its logic has no bench or flow of its own yet (`signoff/pending`). `doc/column.md` describes it.

## Block diagram

```
 IREF ──► moolark_bias ─ IBCSA, VCASN, VCASP, IPR, VPR, IRST, IBSH, VREF, IDAC, VTARGET
                │
 IN ─┬─► moolark_csa ── csa_out ──► moolark_shaper ──► OUT
     │     │  VS ◄── C_dec 5 pF     (CR-RC, pMOS-input OTA)
 sensor    │  ▲ VDAC (pseudo-resistor, bypass)
           ▼  │
   moolark_cmp(VS, VTARGET) ── DEC ──► moolark_cal (SAR, SystemVerilog)
           ▲ cmp_clk = CLK & CMP_EN          │ CODE[5:0], CAL, CMP_EN, DONE
           └──────────────── moolark_dac ◄───┘
 CLK, EN ──► moolark_cal                       ──► DONE, TRIM[5:0]
```

The column (`scripts/gen_column.py` types it out for any channel count):

```
 IREF ─► moolark_colbias ─ iref[63:0] (2 uA), ithr[63:0] (1:1), ibias[63:0] (0.5 uA) ◄─ ITHR
 IN[k] ─► moolark_pixel[k]: moolark_analog ─ OUT_k ─► moolark_disc ─► HIT[k]
                                 ▲ code_k[5:0], dec_k    ▲ thr_k[5:0], hit_k
 CLK, EN ─► moolark_column_cal (one sequencer, a slice a channel, d_cosim) ─► DONE
 VDD, VSS: TopMetal2 rails, 0.125 Ohm a pitch, fed at both ends
```

## Results

All figures below come from the sign-off run of CI on 2026-12-27, `bash .ci/run` on a clean clone of commit ee060fc with an empty HOME, whose `make signoff` runs `signoff run signoff/moolark.toml` on all eight cores; its last line for the channel's configuration was `SIGNOFF OPEN moolark (not signed off): 2 passed; open: spec; not applicable: logic, liberty, arcs, reference, rebuilt, goals`. It is open only on rows that the pending list names (below): the input pMOS's inversion and the column logic's rows. Every analog bench simulates the extracted CSA (its layout with wiring capacitance) with the shaper, bias, DAC and comparator as schematics, which is what the Netlist column says. signoff's own table calls these rows "met on the schematic", because the cells around the CSA have no layout. Each value is the worst over the corners that the row names (tt_1v20_27c, ss_1v08_0c, ff_1v32_70c), the corner named is where it fell, and the range is over those corners. The datasheet quotes the same run.

| Row | Limit | Value | Corner | Range | Netlist |
|---|---|---|---|---|---|
| enc | at most 200 e- | 162.8 e- | ff_1v32_70c | 121.5 to 162.8 | extracted CSA |
| enc_stretch (stretch) | at most 120 e- | 162.8 e-, missed | ff_1v32_70c | 121.5 to 162.8 | extracted CSA |
| peaking_time | 150 to 260 ns | 158.9 ns | ff_1v32_70c | 158.9 to 219.4 | extracted CSA |
| inl | at most 1.0 % | 0.39 % | ff_1v32_70c | 0.14 to 0.39 | extracted CSA |
| pm_amplifier (0.5, 1, 2 pF) | at least 55 deg | 100.5 deg | ss_1v08_0c, 0.5 pF | 100.5 to 156.5 | extracted CSA |
| pm_shaper | at least 55 deg | 107.2 deg | tt_1v20_27c | 107.2 to 107.8 | extracted CSA |
| shared_node | at most 25 mV | 11.8 mV | ff_1v32_70c | 1.05 to 11.8 | extracted CSA |
| shared_node_mismatch (10 samples) | at most 25 mV | 5.8 mV | tt_1v20_27c, sample 9 | 2.2 to 5.8 | extracted CSA |
| shared_node_stretch (stretch) | at most 10 mV | 11.8 mV, missed | ff_1v32_70c | 1.05 to 11.8 | extracted CSA |
| calibration_cycles | at most 12 | 10 | all | 10 | extracted CSA |
| comparator_stopped | 0 edges | 0 | all | 0 | extracted CSA |
| function_typical | 30 to 60 mV | 33.8 mV | tt_1v20_27c | | extracted CSA |
| function | at least 25 mV | 32.9 mV | ff_1v32_70c | 32.9 to 33.8 | extracted CSA |
| power | at most 120 uW | 110.2 uW | tt_1v20_27c | | extracted CSA |
| pseudo_resistor | at least 1 GOhm | 1.22 GOhm | tt_1v20_27c | 1.22 to 1.39 | extracted CSA |
| model_agreement | at most 3 % | 0.30 % | ff_1v32_70c | 0.13 to 0.30 | Verilog-A model against the extracted CSA |
| inversion_nmos (the project's) | at most 0.1 | 0.074 | ss_1v08_0c | 0.032 to 0.074 | extracted CSA |
| inversion_pmos (the project's) | at most 0.1 | 8.3, not met (pending) | ss_1v08_0c | 4.0 to 8.3 | extracted CSA |
| logic_bench | 0 failures | 0, over 6280 calibrations | | | RTL in Verilator |
| logic_reset | 0 unknown outputs | 0 | | | RTL in Icarus |
| logic_routed | 0 violations | 0 | | | stock OpenROAD flow |
| logic_slack_slow, logic_slack_fast | slack at least 0 ns, 5% derate | 0.30 ns, 0.12 ns | | | stock OpenROAD flow |

The inversion rows give each input device's inversion coefficient at the trimmed operating point, where weak inversion, which the specification names, is below 0.1 (design notes, Inversion of the inputs).

The four planted faults (a digit dropped from the shaper's feedback resistor, the shaper's input capacitor drawn at its feedback capacitor's size, the calibration search stopping one bit early, and the discriminator's trim MSB one unit short) are each caught by the row they name in the same run. The model prints its ENC beside the transistors': 138.6, 121.6 and 163.5 e- against 137.9, 121.0 and 161.3 e- in its CSA block runs (tt, ss, ff; `doc/model.md` gives the reason for the gap at ff).

The crossings of the specification's ranges that the sign-off corners leave out meet every row (`make crossings` of 2026-12-27). The closest is the shared node at fast MOS, 1.08 V and 70 C (12.2 mV against 25); the ENC is at most 161.8 e- there and the INL at most 0.46% (fast MOS, 1.32 V and 70 C with wcs passives). The calibration Monte Carlo (`make mismatch` of 2026-12-25) was made on the earlier design, before the input nMOS went to weak inversion, and has not been repeated: it kept the shared node within 9.1 mV over 50 samples at tt_1v20_27c and 16.7 mV over 20 at ff_1v08_70c. The comparator, which that change did not touch, has an offset sigma of 1.49 mV over ten samples (`make cmp-offset` of 2026-12-25).

### The column

The column's rows in the same run, on the four-channel CI column (channels 0, 31, 32 and 63 with their logic in one d_cosim instance, the rails of all 64 pitches and a DC stand-in at each pitch left out), with the CSA extracted and the other cells as schematics:

| Row | Limit | Value | Corner | Range |
|---|---|---|---|---|
| column_function_typical | 0 channels failed | 0 | tt_1v20_27c | |
| column_function | 0 channels failed | 0 | all | 0 |
| column_shared_node | at most 25 mV | 12.2 mV | ff_1v32_70c | 3.2 to 12.2 |
| column_shared_node_mismatch (2 samples) | at most 25 mV | 6.4 mV | tt_1v20_27c, sample 1 | 5.3 to 6.4 |
| column_calibration_cycles | at most 12 | 10 | all | 10 |
| column_comparator_stopped | 0 edges | 0 | all | 0 |
| column_power | at most 120 uW | 114.3 uW | tt_1v20_27c | |
| column_standin (the project's) | at most 5 % | 2.10 % | ss_1v08_0c | 0.86 to 2.10 |

Each channel of the bench takes its hits 0.2 us after the one before it, since three discriminators releasing HIT in the same instant stopped ngspice with "timestep too small" (design failures, A mismatch sample of the column stops after its hits). The thresholds at ITHR = 254 nA sit 16.05 to 16.15 mV (5920 to 6000 e-) below the baselines at tt_1v20_27c, a spread of 0.10 mV (0.23 and 0.21 mV in the mismatch samples, against an ENC of 138.5 e-, about 0.37 mV); 14.79 to 15.33 mV at ff_1v32_70c and 17.47 to 19.29 mV at ss_1v08_0c, where the middle channels read 1.8 mV higher than channel 0. The middle channels get 1.1879, 1.0690 and 1.3068 V at their pins at tt, ss and ff. The discriminator's own rows (disc_..., the project's) and the column bias's copy spreads are met at every corner in the same run; `doc/column.md` has them. In this CI run the column bench's runs took about an hour each, five at a time beside other runs on the eight cores (3618 to 3968 s).

`signoff/pending`, which CI prints, lists with its reason every row not met and every part not yet built: the input pMOS's weak inversion, the column logic's bench, reset test and flow, the drawn discriminator, the full column at ss and ff, and the drawn CSA's loop row, which the tool counts on the schematic only. `doc/` holds the datasheet, the design notes, the model and logic notes, the design review table with the run that covers each finding, the design failures met on the way, and the records of the crossings and the calibration Monte Carlo with their commands.

## The drawn CSA

![moolark_csa layout](doc/moolark_csa_layout.png)

`xschem/moolark_csa.tcl` draws the CSA with the kit's own device generators in Magic, 29,150 um² (184.6 by 158.0 um). The mirror reference and its ten units sit in a common-centroid row with dummies, each beside its degeneration resistor. The pseudo-resistor sits beside its replica and the reset beside its gate hold. The pMOS input and cascode have their own n-well tied to VS, the reset its own n-well tied to the CSA output, and the input is guarded. `make layout` writes the GDS and `make layout-plot` redraws the picture above (`scripts/render_layout.py`). The drawn cell has its own configuration, `signoff/moolark_csa.toml`, which judges DRC, LVS and the extracted netlist, with the amplifier's loop bench on it:

| Check or row | Result |
|---|---|
| DRC (kit deck), LVS, extraction | pass |
| pm_amplifier, at least 55 deg (0.5, 1 and 2 pF) | worst 100.5 deg at ss_1v08_0c with 0.5 pF, range 100.5 to 159.6 |
| loop gain at 1 MHz | 2.10 dB at ff_1v32_70c with 2 pF, 12.9 dB at ss_1v08_0c with 0.5 pF |
| planted layout fault (the pMOS input's gate on the cascode's gate track) | caught by LVS |

These come from `signoff run signoff/moolark_csa.toml` in the CI run of 2026-12-27 (commit ee060fc), made right after the channel's sign-off run on the same netlists, whose last line was `SIGNOFF OPEN moolark_csa (not signed off): 5 passed; open: spec; not applicable: lef, rebuilt, goals`, with the drawn area printed as 29,150 um². The row is open only because the loop bench also holds the bias and the DAC, which are not drawn, so signoff counts it as met on the schematic; the pending list gives it a row that starts with `tool:`.

`make rules` measures two of the kit's rules on the drawn GDS as the specification states them, with the project's own script (`moolark/rules.py`): the distance from every part of an N+ area outside a well to a substrate tie (LU.b, at most 20 um), and the space beside wide Metal1 to Metal5 and TopMetal2 lines. In `make rules` of the CI run of 2026-12-27 (commit ee060fc) the worst distance to a substrate tie is 11.79 um with no violation. Beside wide Metal4 the closest space over a run that the rules cover is 0.300 um, against a limit of 0.24 um (M4.e), and beside every other wide line on Metal1 to Metal5 and TopMetal2 it is at least twice its limit (the script prints `none` for such a rule), so no space rule has a violation.

## Getting started

The project needs ngspice, xschem, Magic, Verilator, Icarus Verilog, Yosys, OpenVAF, OpenROAD with its stock flow (at `$FLOW_HOME`, by default `/opt/orfs/flow`) and `signoff`, with Python 3 and numpy, scipy and pytest. CI installs Icarus Verilog and Yosys from Debian when they are missing and the Python packages with pip. The others have no package here and must be on the machine.

On a fresh machine with the kit under `$PDK_ROOT` and the tools of this workplace on the path, these commands build the netlists, the d_cosim library and the drawn CSA, run the channel at typical and print its figures, and run the tests:

```
make all && signoff sim signoff/moolark.toml channel --corner tt_1v20_27c --samples 0
make test
```

One channel run took 809 s at tt_1v20_27c in the CI run of 2026-12-27, where more runs than cores shared the machine (228 s on the earlier design in the sign-off run of 2026-12-25, eight runs at a time on eight cores).

| Target | What it does |
|---|---|
| `make all` | netlists of the leaf cells, the d_cosim library, the drawn CSA's GDS |
| `make test` | pytest on the measurement package, the rule script, the generators and the d_cosim smoke decks of the channel and of the column's logic (4, 16 and 17 channels) |
| `make rules` | the LU.b and wide-metal measurement on the drawn CSA |
| `make signoff` | the whole sign-off of both configurations, as CI runs it |
| `make crossings` | every bench once at the six crossings of the specification's ranges (outside CI) |
| `make mismatch` | the channel bench over 50 mismatch samples at tt_1v20_27c and 20 at ff_1v08_70c (outside CI) |
| `make cmp-offset` | the comparator bench over 10 mismatch samples, with its offset sigma (outside CI) |
| `make model` | compiles the Verilog-A channel model with OpenVAF |
| `make model-run` | the model bench at the three sign-off corners, which fits the model's parameters |
| `make model-linearity`, `model-spectrum`, `model-pileup` | the model's records outside CI: linearity from 0.1 to 10 fC, the noise spectrum from 1 Hz to 1 GHz, and pile-up against hit rate |
| `make logic` | the Verilator bench of moolark_cal around a model of the trim loop, and the Icarus reset test |
| `make flow` | moolark_cal through the kit's stock OpenROAD flow in `build/flow` |
| `make plots` | runs the pulse, linearity, noise, stability and channel benches at the three corners into `build/plots` and draws the datasheet's plots into `doc/plots` (installs matplotlib itself; outside CI) |
| `make studies` | the datasheet's study benches at the three corners: return to baseline, pile-up, leakage, power of each block, and the noise bench at 0.5, 1 and 2 pF (outside CI) |
| `make layout-plot` | redraws the layout picture |
| `make column-full` | the 64-channel column at transistor level at tt_1v20_27c (`COLUMN_CORNER=` for another), as four quarters of 16 channels side by side on four cores, without mismatch (outside CI; see `doc/column.md`) |
| `make column-benches` | types out the column benches again |
| `make column-retake` | takes the quarters' figures again from the waveforms that `make column-full` wrote, with the ctl of the checkout |

The sign-off itself is `make signoff`, which runs `signoff run signoff/moolark.toml` and `signoff run signoff/moolark_csa.toml`. `signoff` is a tool this project needs and does not contain; only a last line of `SIGNOFF PASS` from it is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason. CI (`.ci/run`) installs what it uses, builds, runs the tests and the rule script, prints the pending list and runs the whole sign-off. On 2026-12-27 `bash .ci/run` passed on a clean clone of commit ee060fc with an empty HOME in 6918 s (115 minutes) on eight cores, with the last lines quoted under Results. The machine ran `make crossings`, the model records and the datasheet's studies and plots beside it for all of that time, with more runs than cores, and the sign-off's spec check took 6008 s, most of it the column bench (five runs of 3618 to 3968 s, side by side). That is close to CI's limit of 120 minutes and far over the 30 minutes that the column's issue asks, and the pending list says so (ci_time). Before the input nMOS went to weak inversion, on commit 89b5b67 with the machine to itself, it passed in 3918 s (65.3 minutes), with the column bench's runs at 21 to 24 minutes each when alone. On 2026-12-25, before the column, it took 901 s.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: moolark_csa (with its layout script moolark_csa.tcl), moolark_shaper, moolark_bias, moolark_dac (generated by `scripts/gen_dac.py`), moolark_cmp, and the column's moolark_disc and moolark_colbias (generated by `scripts/gen_colbias.py`) |
| `spice/` | hand-written levels above: moolark_analog, moolark_channel, moolark_pixel; generated: the column's logic subcircuits (`scripts/gen_column_logic.py`), the four-channel CI column and the four quarters of the 64-channel column (`scripts/gen_column.py`) |
| `rtl/` | moolark_cal, the calibration logic, with its sequencer (moolark_cal_sequencer, shared with the column) and its timing constraints (the EN crossing); moolark_column_cal, the column's controller, and its d_cosim tops for 4, 16, 17 and 64 channels (generated by `scripts/gen_column_logic.py`) |
| `model/` | the Verilog-A model of the channel |
| `flow/` | the configuration and scripts of the stock OpenROAD flow for moolark_cal |
| `benches/` | ngspice decks, one for each group of rows, the block benches of the design review and the study benches; the column's benches (`column.sp` and `column_quarterQ.sp`, generated by `scripts/gen_column_bench.py`, with `column.ctl`), the disc and column bias benches; `benches/logic/` holds the Verilator bench and the Icarus reset test |
| `moolark/` | measurement package (ENC, peaking time, INL, noise shares), the model's fit and bench, the flow report reader, the rule script and the crossings summary |
| `signoff/` | the sign-off configurations, the copies of the locked limits, and the pending list |
| `crossings/` | the project's own configurations for the corner crossings and the mismatch runs, and for the 64-channel column (`make column-full`) |
| `mk/` | make targets for the layout, the rules, the crossings, the model, the logic, the plots, the d_cosim libraries and the column |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `scripts/` | the generators of the DAC, the column bias, the column's logic, the column and its benches, the plots and the layout renderer |
| `doc/` | the datasheet with its plots in `doc/plots/` (drawn by `scripts/plots.py`), design notes, the model and logic notes, the design review table, design failures, crossings and mismatch records |
