# Design failures

Each entry is a failure met while the channel was built, with its cause and the fix taken. Figures come from `signoff sim` runs of the bench that each entry names (`signoff sim signoff/moolark.toml BENCH --corner CORNER --samples 0`), made on 2026-12-25 on the netlists of the design as it then stood, at tt_1v20_27c unless a corner is given. The entries up to "Measurement code" are from the first cut, on schematic netlists. The last part, "Review repairs and the drawn core", comes from the work after the review of the first landing, and says for each figure whether the CSA was its schematic or its extracted layout. Those runs' folders are not kept; the figures of the design as it is now are in the design review table and the README.

## CSA and bias

**Pseudo-resistor gate bias below ground at ss.** The first pseudo-resistor was a pMOS pair biased by a pMOS replica diode hanging from VDAC. At ss_1v08_0c VDAC sits near 0.2 V, and the replica's gate had to go 0.1 to 0.4 V below VSS, so the bias sink saturated and the operating point failed. Fix: nMOS pseudo-resistor devices, whose gate sits above VDAC.

**Replica diode out of saturation.** The nMOS replica at 10 nA needed only 20 to 90 mV of VGS, so as a diode it ran with the same small VDS and out of saturation. The pseudo-resistor then ranged from 0.3 GOhm (ff) to 39 GOhm (ss). Fix: a source follower lifts the replica's drain above its gate.

**Narrow-width effect between replica and pseudo-resistor.** With 0.15 um pseudo-resistor devices and an 11 um wide replica, the resistance still ranged from 1 to 109 GOhm over the three corners, because narrow devices have a different threshold. Fix: the replica is 290 fingers of 0.15 um. The same effect broke the reset gate hold (a 20 um finger replica against a 1.2 um reset device), which ran the reset at 550 pA with 5.7 mV across it; the replica is now 67 fingers of the reset's width.

**pMOS input gate current through the pseudo-resistor.** A 40u/0.3u input pMOS leaks 23 pA at typical and 124 pA at ff_1v32_70c out of its gate, so VS shifted by tens of mV once the bypass opened. Fix: a 4u/0.13u input device (4.5 pA typical, 13 pA ff) and a pseudo-resistor near 1.3 GOhm, the low end of its range. The ff shift is still about 20 mV, which is listed as an open risk for the shared-node row.

**Nanoamp bias branches leak at 70 C.** At 5 nA a unit the replica current source let the pseudo-resistor reach 9.9 GOhm at ff. Fix: 15 nA into the replica and four pseudo-resistor devices in series.

**DIBL in the bias mirrors.** With 2u/2u nMOS units the CSA reference came out 26% high and the target sat 0.25 V below VDD instead of 0.18 V. Fix: 4u/4u units and cascodes on the target and CSA reference branches.

**Reset current source four times too strong.** A 4u/40u sink meant as one tenth of a 4u/4u unit gave 37 nA instead of 10 nA, because the long device's threshold is lower. Fix: a 10 nA diode and a matched unit.

**Bias noise reached the output through the shared node.** In the first noise run (348 e-) the cascode gate bias noise moved VS, and C_dec turned that into output current. The same path carries the pMOS input's own flicker noise. Fix: filters on both cascode gates, bypassed while `cal` is high, and C_dec cut from 20 pF to 5 pF (142 e- after this and the two fixes below).

**Top source noise.** The ten top-source units, in moderate inversion, gave about 100 e- of the total. Fix: 15 kOhm of rppd degeneration in each unit and the mirror reference, using 60 mV of the top source's headroom, and the mirror filter capacitor doubled to 8 pF.

**Cascode gate filters drifted under gate current.** The first filter resistors on the cascode gates were 0.15/10 um pMOS devices near cut-off; their resistance was so high that the cascodes' gate current and the bypass switch's leakage moved each gate by millivolts over the 4 ms channel run, and VS with them. Fix: each filter resistor is a 0.15/80 um nMOS with its gate at VDD, a few MOhm, across which that current drops well under 1 mV.

**Bias too slow for the search at ss.** In the channel bench at ss_1v08_0c the trim code came out at 47 with 17 mV of VS error: the cascode gate filters (2 pF each) and the top-mirror filter (8 pF) were still charging from enable when the first bits were decided. Fix: 2 uA in the VCASN and VCASP replica branches of the bias cell (Rcn 60 kOhm, Rcp 235 kOhm, the replicas widened to keep their density), 1 pF on each cascode gate filter and 4 pF on the mirror filter, with a second 0.15/40 um device in series to keep its corner.

## Shaper

**nMOS-input OTA could not swing.** The kit's nMOS VGS of 0.14 to 0.30 V at 7 uA limited OUT to about 0.1 V below VREF. Fix: a pMOS pair with an nMOS mirror and a pMOS tail fed from IBIAS.

**Tail starved at ss with VREF above 0.58 V.** The bias cell's first VREF (0.79 V from 1 uA into 600 kOhm) gave 0.3 uA of tail current at ss_1v08_0c. Fix: VREF is 0.46 of VDD from a switched rppd divider.

**OTA noise.** The first OTA passed its white noise up to its 15 MHz bandwidth (55 e-). Fix: 1.5 pF on OUT, a smaller input pair, most of the current in the tail and a filtered bias (32 e- in a shaper-only run).

**Peaking time with RC at 175 ns.** The loaded OTA adds about 50 ns, so the shaper alone peaked at 217 ns (tt) and 255 ns (ss). Fix: R1 C1 = R2 C2 = 130 ns.

**VREF noise.** A 300 kOhm divider on 1 pF added 33 e-. Fix: 4 pF on VREF inside the shaper and a 500 kOhm rppd filter after the divider.

**Wide single-finger pMOS.** The kit's pMOS VSG rises with width above 20 um on one finger. Fix: fingers of 10 um or less.

## Trim DAC

**Trim range off-centre for the new pMOS input.** After the input pMOS went to 4u/0.13u, the VDAC it needed moved, and with 4 mV steps the typical code sat within a few codes of the end, against the rule of the design review that the trim code stays at least 4 codes from either end. Fix: 6 mV steps and the mid tap 0.775 V below VDD (scripts/gen_dac.py), which leave codes spare at each end at the three corners.

**A lumped capacitor was not the DAC's load.** The first DAC step bench drove a plain capacitor, which hid the pseudo-resistor and the bypass switch between VDAC and the pMOS gate. Fix: the DAC step bench drives the CSA's coupling network as drawn (bypass, pseudo-resistor, C_c and the pMOS gate).

## Channel and benches

**Operating point failed with EN low.** With the supplies at full value at time zero and EN low, the .op of the whole channel failed to converge (the enable-gated bias left high-impedance nodes), and ngspice went on with a transient from a poor start. Fix: the channel bench ramps VDD and the reference supply from 0 over 1 us, so the operating point is the trivial one with everything off, and EN rises at 2.3 us.

**Shot-noise resistor held the start-up voltage.** The AC-coupled shot-noise resistor of the sensor model kept its 10 uF coupling capacitor at the operating point's input voltage, which in a transient from a supply ramp held the input away from its settled value for the whole run. Fix: the shot-noise branch is used only in the noise bench, where it belongs; the transient benches carry the sensor's capacitance and leakage alone.

## Calibration logic

**Outputs undefined before the first clock edge.** Verilator starts every register at zero, and an asynchronous clear does not run unless its signal has an edge, so with EN low from time zero the registered code, `cal` and `cmp_en` came out as zeros, which is not the reset state. Fix: the state is Gray-coded with all zeros as the reset state, and the code, `cal`, `cmp_en` and done are decoded from it; Gray coding keeps the decoded `cmp_en` and done free of glitches.

**Logic bench blind to a code change in RELEASE.** We ran the logic bench on eleven edited copies of the RTL, each a slip a designer could make (one synchroniser stage, CMP_EN also in SETTLE or in RELEASE, the code or the bit count left out of the clear, no settling cycle, `cal` held through RELEASE, the comparator's sense inverted, the search on the rising edge, the falling-edge registers cleared by EN itself). It caught ten. The eleventh kept the trial bit in the RELEASE cycle, so the DAC went to the final code plus one LSB while the switches opened and came back at DONE, with the right final code. Fix: the bench checks that the code stays put once `cal` falls, and finds 3124 failures on that copy.

**Trim loop model with the wrong step.** The first cut of the logic bench drew the slope of VS against the code from 5 to 7 mV a code, near the step of the string in the plan (7.5 mV at 1.32 V, design review finding 5) and not the 2.5 mV string that was built. The dac_step bench gives 2.37 to 2.47 mV over the three sign-off corners (schematic DAC). The bench now draws 2.0 to 2.8 mV. The search's result depends only on where the threshold falls between codes, so no verdict changed.

## Measurement code

**Least squares in coulombs.** `inl_percent` gave 91% because numpy's solver dropped the 1e-15 charge column as rank-deficient. The format test caught it; the fit now runs in units of full scale.

## Channel model

**Shaper noise nodes silent in the model.** With OpenVAF and ngspice, `ddt()` of a node that holds no charge of its own gave no response in a .noise analysis, so the model's ENC came out 160.2 e- against 170.1 e- on transistors at tt. Fix: the CR-RC pair is written so that its input enters without `ddt()`, and tests/test_model_va.py checks the model's transfer and noise against the fit's equations.

**One noise fit for the whole channel.** The first fit used the channel's noise referred to its input and left 25% rms error, because the shaper's own noise does not refer to the input that way. Fix: a separate run of the shaper with its bias cell, with its own noise terms. With OTA white and flicker alone the shaper's noise still came out up to a third low between 50 kHz and 1 MHz. Adding the series and parallel terms of R1 and R2 brought the error to 9.5% rms.

**Model records on several threads.** The record decks and the model test ran ngspice with its default thread count. Fix: each deck folder gets a `.spiceinit` with one thread. The figures did not change.

## Review repairs and the drawn core

**Shaper baseline still settling at done.** The channel bench showed the shaper output 5.0 mV off its final baseline 1 us after done, and 1.5 mV off after 5 us (schematic CSA). OUT follows VREF at DC, and VREF was still charging from enable through the bias cell's 500 kOhm filter into 5 pF, a 3.3 us time constant. Fix: the filter is bypassed while `cal` is high (a CMOS switch in the bias cell, which now takes CAL and CAL_N). The baseline at done + 1 us fell to 0.13 mV.

**Switches opened with done.** With VREF mended, what remained was the CSA output moving from the level that the Cf reset switch held (the input) to the input plus the reset's own drop, with the charge that the opening switches leave. Fix: the logic opens the switches one cycle before done rises (a RELEASE state), so done comes 10 cycles after enable instead of 9. At ff_1v32_70c the baseline is still 2.1% of a 2 fC peak off 1 us after done (extracted CSA), because the reset's time constant there is a few microseconds; the channel bench prints the time from done until the baseline stays within 1% (`ready_us`).

**Smaller switches made the opening worse.** Cutting the nMOS halves of the Cf reset and bypass switches to 0.15 um moved the baseline error at done + 1 us at ff_1v32_70c from +1.7% to -1.2%, with a longer tail (schematic CSA), because the switches' charge had been carrying the CSA output part of the way to its final level. Fix: none; the switches stay at 0.5 um.

**Reset hold current twice its stated value.** The reset gate hold ran at 22 nA at tt, not the 10 nA of its comment: the nanoamp pMOS mirror that feeds it works at the full supply across its output and at 0.27 V across its diode, and DIBL in the 2 um devices doubles the current. Fix: the hold current was chosen on the ENC against the return time (reset_trade bench, design review R2), three units instead of two, and the comments give the current that flows, 25 to 47 nA over the corners.

**Quieter top source did not pay.** Degeneration of 20 kOhm in place of 15 kOhm cut the top source's share of the output noise from 17% to 14% at tt, but the ENC fell by only 2.2 e- at tt and 0.4 e- at ff_1v32_70c (noise bench, schematic CSA), because the pMOS input's share rose, and the top units lost 15 mV of their 140 mV at ss_1v08_0c. Fix: none; the 15 kOhm units are kept.

**Trim range followed the passives.** At ss MOS with bcs passives the code reached 60 of 63. The taps and the target are both currents into rppd, while the code needed follows the input pMOS's VSG. Fix: the DAC string hangs from VDD through a pMOS diode at the input pMOS's current density in its own well, so the code follows only the VSG difference, and the step is 2.5 mV. The first cut of the replica landed at code 47 at tt, because the offset had been taken from a stand-alone deck at 10 uA while the string runs at 11.4 uA in the channel; the mid-tap drop was then set from the trim search over the corners and crossings.

**Shot-noise resistor made no noise.** Its value was an expression of `temper`, which ngspice turns into a behavioural source. Fix: a plain value with tc1, so that R follows absolute temperature and 4kT/R is 2qI at every corner; tests/cases/shot_noise.sp checks it at 0, 27 and 70 C.

**Comparator latch half way in every operating point.** The SR latch at the comparator output has no DC state of its own while the clock is stopped, and the operating point left it half way, drawing 22.7 uA. A `.nodeset` is dropped after the first gmin step, which every operating point of the analog benches needs, and an asymmetric latch resolved only with a third more pull-down. Fix: a CLR input (CMP_EN inverted) holds the latch with its output low while the comparator is idle, so that its state is defined after calibration and in every operating point. Its supply current at the operating point is now 0.55 nA at tt.

**pMOS transconductance read from the closed loop.** The first figure of the pMOS's share of the transconductance (138 uS, 19%) came from the closed-loop ratio of its gate-source voltage to the input, which VS also follows through the pMOS's own gds. Fix: the input and the output are driven in two AC runs whose sum holds the CSA output at AC ground.

**Device probes on the extracted CSA.** Once the CSA is extracted its devices are renumbered, so the noise bench's probe of the reset current and its shares by CSA device stopped the run. Fix: the noise bench keeps only figures that hold on the extracted CSA, with the CSA as one share, and noise_breakdown names the CSA's devices in a run on the schematic.

**Replica rows beyond the substrate ties.** The project's own LU.b measurement found three strips in the middle of the 29 replica rows 22.3 um from the nearest substrate tie. The kit's deck passed them, since it flags only an N+ area that touches no tie's 20 um surround, while the rule asks for every part of the area. Fix: a substrate tap across the middle of the rows; the worst distance is now 11.8 um.

**Layout slips caught while drawing.** Magic's cap_cmim generator clamps w and l to 30 um unless wmax and lmax are raised, which the 51.6 um mirror filter needs. Ring-tap vias 0.4 um from a ring corner left a Metal1 notch (M1.b), so taps keep 0.5 um from corners. A bottom-plate tab drawn from the wrong end failed Metal5's minimum area. A ring-tap stub landed on drain stubs of the input nMOS and of the reset switch, which the script's own short check caught.

**Feedback coupling in the layout.** The IN and FB trunks beside the capacitors ran side by side and put 5.9 fF across the 50 fF Cf. Fix: VSS between them, which leaves 2.3 fF. The extracted CSA still gives a 2 fC pulse 8.6% below the schematic's (32.1 against 35.1 mV in the pulse bench at tt), from that coupling and the 24 fF the layout adds on IN, and the ENC rises by about the same share.

**Linearity bench out of time at ff_1v32_70c.** Once the CSA was extracted, the linearity bench at ff_1v32_70c ran for more than 30 minutes and gave no value in the sign-off run, which then failed. Each transient took about 290 s there against about 70 s at 1 ns steps, on a copy of the same deck. Fix: the pulse, linearity and noise benches step at 1 ns instead of 0.2 ns, which moves the 8 and 10 fC peaks at ff_1v32_70c by 0.2%.

**INL at the fast crossing with wcs passives.** `make crossings` gave an INL of 1.10% at ff_1v32_70c_wcs against the specification's 1.0%. The gain rose with charge there, from 12.6 mV/fC at 0.5 fC to 14.5 mV/fC at 10 fC. An operating point at that crossing showed the nMOS cascode in its linear region, with the CSA output at 0.288 V and the input drain at 0.201 V, so the loop gain rose as the output rose with a hit. Edited copies of the linearity deck confirmed it: 10 nA less reset hold gave 1.02%, while a bench current of 0.5 or 1 uA pulled from the cascode gate gave 0.62% and 0.58%. Fix: the cascode reference resistor in the bias cell went from 60k to 55k. At 40k the input nMOS's drain fell to 0.11 V and the ENC at ff_1v32_70c rose to 203.6 e- (extracted CSA), and at 50k the ENC at the ff_1v08_70c crossing was 199.0 e-. At 55k the INL at ff_1v32_70c_wcs is 0.86% and the ENC 189.7 e- at ff_1v32_70c and 193.3 e- at ff_1v08_70c (signoff sim, one corner each, 2026-12-25, extracted CSA). The change also lengthened the time from DONE until a hit reads within 1% at ff_1v32_70c, from 1.29 us (channel bench of the sign-off run of the drawn core on 2026-12-25, `signoff run signoff/moolark.toml -j 6`, extracted CSA, cascode reference at 60k) to 6.54 us (channel bench of the sign-off run SO of the datasheet, cascode reference at 55k), because the baseline's undershoot at DONE + 5 us grew from -0.97% to -1.21%. That time is stated in the datasheet and was not mended.

## Datasheet studies

These notes come from the study and plot runs of 2026-12-25 (`make studies` and `make plots`, extracted CSA).

**Pile-up bench lost its times.** The first pile-up deck computed the measurement window of each hit train from the period after the transient had run. Vectors made by `let` belong to the plot that is current, so the period, made in the plot before the transient, was not visible in the new one and every measure failed. Fix: the times are computed before `tran` and carried in `set` variables.

**make plots stopped at a missed row.** `signoff sim` exits 1 when a row misses at any corner, so the first `make plots` stopped after the noise bench, whose ENC missed at ff_1v32_70c with the cascode reference resistor then at 40k, and drew nothing. Fix: the plot and study rules keep a run that has written its figures and print the end of its log, and a run that wrote nothing still fails, as does a plot whose files are missing.

## The column

These come from the work on the 64-channel column: the discriminator, the column bias, the controller and the column benches, at tt_1v20_27c on schematic netlists unless a corner is named.

**nMOS copies high in weak inversion.** In both the column bias and the discriminator, uncascoded nMOS copies at tens to hundreds of nA carried far more than their input: a 4u/4u copy at 0.1 uA carried 1.11 to 1.51 times its input between 0.3 and 0.9 V of drain, and the discriminator's copies came out about 20% high even at L of 8 to 10 um. The kit's nMOS current rises with VDS at these densities. Fix: every nMOS mirror is cascoded, in the discriminator from a stacked diode on IBIAS.

**Wide-swing cascode starved at ff.** A resistor-biased cascode on the column bias's input left the input diode only 0.11 V of VGS at 25 nA at ff_1v32_70c, so the input cascode went linear and the ITHR copies read up to 7% high at 0.05 uA. Fix: a plain cascode mirror, which leaves a systematic error within 0.2%.

**Slow ITHR copies at start-up.** With an 8-unit reference the ITHR copies took 12.7 us to settle within 1% at 0.1 uA. Fix: a 16-unit reference; the copies are within 2% by 10 us and 0.4% by 20 us, with an overshoot to about twice their value at 2 to 3 us.

**Threshold resistor too large for the ITHR source.** With R_th at 250 kOhm, a 1 fC threshold needed less ITHR than the bench's 10 MOhm source resistance alone carries. Fix: R_th at 62.5 kOhm, with the ITHR pin current passed straight through it, so the discriminator adds no mirror spread of its own.

**Discriminator too slow for 2 fC.** With a large second-stage device the comparator's first stage moved so slowly that 2 fC hits were missed. Fix: a 0.5/1 um second stage and a clamp on the first stage's output, which bring the delay at 2 fC to 67 to 78 ns over the corners (disc bench).

**VREF buffer ringing.** With a 66 fF Miller capacitor the discriminator's VREF buffer oscillated by 35 mV after CAL fell; at 0.2 pF it still rang by 2.4 mV. Fix: 0.39 pF with a 110 kOhm zero resistor.

**HIT chattering on a shared bias line.** With one pMOS bias line for the buffer and the comparator, each comparator decision moved vth by up to 1.6 mV, and HIT chattered over about six codes; with the output stage alone on the tail's line the trip point still drifted 0.5 mV after each decision. Fix: separate lines for the buffer, the comparator's tail and its output stage, with 0.5 pF on the first two.

**Trip point by a DC sweep.** A fine .dc sweep of OUT at the trip point stopped with "timestep too small" when CAL was low. Fix: the disc bench finds the trip point with an operating point in which a bench servo holds HIT at half VDD.

**d_cosim ports not in declaration order.** Verilator's model header, which ngspice's d_cosim shim follows, sorts ports by the size of their C type (8, 16 and 32 bits) and keeps the declaration order only within a size. The first 17- and 18-channel smoke runs came back with scrambled codes, while 4 and 64 channels happened to work. Fix: the generator orders the bridge bits the same way, and a test checks that order against the headers of each built library.

**XSPICE instance line too long.** ngspice reads an XSPICE instance into a table of 512 tokens without a bound check, two for each connection and 15 more. Past 398 connections the run crashed at once, and a 28-channel instance of 397 connections finished its transient and then crashed in a measure. A 64-channel d_cosim instance needs 901 connections, and two instances of one library, even from two copies of the file, crash too. Fix: one instance carries at most 17 channels, so `make column-full` runs the column as four quarters of 16 channels, each with the others' supply current on its rails.

**Column bench too slow.** The first four-channel column bench saved every node, and after 35 minutes of CPU it had not passed 110 us, at 1.9 GB. A one-channel column took 291 s for 14 us where the channel bench takes 96 s: the column bias's 192 copies cost 113 s of it, and the discriminator and the lines 50% more timepoints. Fix: the column benches save only the nodes that their figures read and let the step grow to 10 us in the 4 ms tail. KLU shortened the one-channel case to 244 s, but later stopped every four-channel run at 10 ns with the sign-off's options (gear, 1e-4), so the benches use ngspice's own solver.

**Column bench stops with "timestep too small".** At a relative tolerance of 1e-3, chosen to halve the run, the four-channel bench stopped at a clock edge at 28 us at ff_1v32_70c and in mismatch sample 1 at ss_1v08_0c, and the sign-off failed. Looser step control (trtol 7 in place of the 1 that ngspice forces on circuits with XSPICE devices) with 1e-3 stopped the run at tt_1v20_27c at 10.1 us during power-up, after steps of 0.9 us; breakpoints every 0.5 us until EN then moved the stops to 0.3 us on the supply's ramp at ss_1v08_0c and in a mismatch sample at tt_1v20_27c, also with Newton at 1e-4 and trtol 70. Fix: the bench runs at the sign-off's 1e-4 with trtol 7 (`set xtrtol=7`), about 23 minutes a run against 37 with trtol 1, and the run's figures agree with those at trtol 1 (column notes, Benches).

**A mismatch sample of the column stops after its hits.** With the bench at 1e-4 and trtol 7, mismatch sample 2 at tt_1v20_27c stopped with "timestep too small" at 71.5 us, while the other four runs of the bench passed. A copy of the deck that saved every node showed the discriminators of channels 31, 32 and 63 releasing HIT together at that moment, 0.5 us after their 2 fC hits, their gain stages' outputs rising through the kit inverter's threshold, whose HIT edges reach the d_cosim instance through its bridges. The same sample with trapezoidal integration (`.option method=trap`) ran past 72 us. After the input nMOS went to weak inversion, CI stopped the nominal run at tt_1v20_27c in the same way, at 71.49 us (`bash .ci/run` on a clean clone of commit 37ed476). Fix: each channel of a column bench takes its hits 0.2 us after the channel before it (`scripts/gen_column_bench.py`, 0.6 us over the four-channel bench and 3 us over a quarter, inside the 5 us in which the ctl counts HIT edges), so no two discriminators release HIT in the same instant. With it all five runs of the four-channel bench ran to their end with no channel failed, mismatch sample 2 included (`signoff sim signoff/moolark.toml column --corner tt_1v20_27c,ss_1v08_0c,ff_1v32_70c --samples 2 -j 5` of 2026-12-27, about 50 minutes a run with eight runs on the eight cores).

**Three quarters of the full column stop.** `make column-full` at tt_1v20_27c ran its quarters of 16 channels at the 1e-3 and trtol 1 that the four-channel bench used then. Quarters 1 and 3 stopped with "timestep too small" at clock edges during calibration (28.0 and 29.0 us), as the four-channel bench had at ff_1v32_70c, and quarter 2 at 71.5 us, just after the second hits, as the four-channel bench's mismatch sample 2 does at 1e-4. Only quarter 0 ran to its end (0 channels failed). Not fixed yet: the quarters are to run again at the four-channel bench's settings, and the figures of the stopped runs are taken from their waveforms as far as they go (`make column-retake`).

**Supply spikes at the falling clock edges.** While the comparators are clocked every channel draws about 470 uA for a few ns at each falling CLK edge, when the codes change, and on the purely resistive rails the middle channels saw peaks of 60 mV at tt, 81 mV at ff and 39 mV at ss, above 20 mV for about 3 ns (column start-up runs with stand-ins for the discriminator and the logic). These are left as they are, since the decisions come half a cycle later; the rails have no decoupling capacitance modelled.

**The logic bench exits zero on failure (R12).** With a planted fault the Verilator bench printed its failures and exited 0. Making it exit 1 made signoff count the planted logic fault as a run that could not be made, not as a caught fault. Fix: `make logic` exits non-zero on a failed check, and the sign-off's logic bench runs `make logic-figures`, which passes the failure count on as a figure.

## Input inversion

The inversion bench, added when the specification's "nMOS and pMOS in weak inversion" was checked, put the 20u/1u input nMOS at an inversion coefficient of 2.71 and the 4u/0.13u pMOS at 5.27 at tt_1v20_27c (extracted CSA), where weak inversion means below 0.1. No bench had measured it, and the ENC, the only row that it reaches, was met. The attempts below ran the noise, linearity, pulse, pseudo, inversion and channel benches with `signoff sim` on edited netlists on 2026-12-26, on the schematic CSA unless marked, and are compared with the same benches on the unedited schematic in the same session (1 fC gain 17.2, 16.5 and 16.4 mV/fC, ENC 150.7, 136.5 and 176.3 e- at tt, ss and ff; pMOS cascode 0.099 V at the 10 fC peak at ss_1v08_0c; INL 0.86% at ff_1v32_70c_wcs).

**nMOS, first attempt: 200u/0.13u in 10 um fingers.** A device sweep puts the inversion coefficient of 200 um at 0.13 um between 0.03 and 0.07 at 40 uA. The length must be short, because at 1 um weak inversion takes 540 um of width and several pF of gate. The CSA output rests at the input's VGS, which fell to 0.243 V at ff_1v32_70c, and with the input drain at 0.162 V the nMOS cascode had 86 mV and ran linear: the 1 fC gain at ff_1v32_70c fell to 10.9 mV/fC. A 96u/1u cascode with its reference at 35k brought it back to 13.4 mV/fC but gave an INL of 1.43% at ff_1v32_70c_wcs, and the pMOS cascode kept only 0.089 V at ss_1v08_0c, where the input's VGS rose by about 25 mV.

**nMOS, second attempt: 2 um fingers.** Narrow fingers raise the input's VGS by about 30 mV (0.276 V at ff_1v32_70c) at the same inversion. With the old cascode, its reference at 45k and Rcp at 205k, the INL at ff_1v32_70c_wcs was 1.20%, where the wcs reference resistor lifts the input drain, and the pMOS cascode kept 0.091 V at ss_1v08_0c. With the 96u/1u cascode at 35k the INL fell to 0.61%, but the top source fell to 37.5 uA at tt, because VCASN also biases the cascodes of the bias cell's CSA reference and target mirrors, whose drains fell to 0.12 to 0.18 V. The 1 fC gain at tt was 12% low, since the short input's gm/gds of 8 to 11 leaves the CSA less loop gain.

**nMOS, third attempt, taken.** The CSA's cascode gate gets its own 2 uA reference branch (35k and a 2.4u/0.5u diode) and the mirror cascodes keep the 55k branch, the cascode is 48u/0.5u, Rcp is 195k so that the pMOS cascode keeps its 0.1 V at ss, and the shaper's gain C1/C2 goes from 3.5 to 4.0 to make up the charge gain. On the extracted CSA at the three corners and five crossings (R2 still one resistor, see below) every row held (ENC 121.6 to 163.0 e-, INL at most 0.46%, pMOS cascode 0.112 V at ss_1v08_0c, shared node 11.8 mV at ff_1v32_70c, 2 fC 33.1 mV at tt, inversion coefficient 0.031 to 0.079).

**Cascode gate filter leaks its own gate current.** With the third attempt the shaper baseline took 9.7 us after DONE to settle within 1% at ff_1v32_70c and 0.67 us at tt (5.7 us and 0 before, schematic CSA). The nMOS cascode's filter resistor, a 0.15/80 um nMOS with its gate at VDD, leaks 18 nA from its gate at ff_1v32_70c, half of it into VCN, so VCN settles 20 mV above VCASN within a few microseconds after the bypass opens. The short input feels its drain through DIBL and moved by 2 mV, which the sensor's 1 pF turns into up to 40 mV across Cf while the reset restores it. The CSA output dipped 18 mV below the input. The earlier note on these filters (CSA and bias) counted the cascode's gate current but not the filter's own. Fix: a 0.15/40 um filter with 2 pF, which quarters the offset, keeps the corner, and lowers the ENC by 4 e- at tt. The channel is ready at DONE at tt again, and 6.5 us after DONE at ff_1v32_70c (extracted CSA), as before.

**A 1015 um rppd slows the simulator.** With the shaper's R2 at 522k as one 1015 um rppd, the channel bench at ss_1v08_0c on the extracted CSA took 22 minutes instead of 8. ngspice made the same number of iterations but each took five times as long, and only with wcs passives; 887 or 990 um, or two 507.5 um halves in series, ran at the usual speed. Fix: R2 is drawn as two halves.

**pMOS: three attempts.** Weak inversion at 40 uA takes a W/L of about 1200 to 2000 at 0.13 um. Most of the pMOS's gate current is tunnelling through its source overlap, which grows with its width, and it flows through the pseudo-resistor of at least 1 GOhm, where every 10 pA moves VS by about 12 mV after calibration. With the DAC's replica diode scaled to each width (pseudo bench, schematic CSA, .op shared-node error 15.6 mV at ff_1v32_70c before):
- 8u/0.13u: inversion coefficient 1.8 to 3.3, gate current 11.9 pA at ff_1v32_70c, shared-node error 21.4 mV there and 24.4 mV at ff_1v08_70c.
- 8u/0.13u with Rcp at 260k, whose larger drain-source voltage cuts the drain-side gate current: 20.5 mV at ff_1v32_70c, and the pMOS cascode kept 0.081 V at the 10 fC peak at ss_1v08_0c.
- 200u/0.13u in 20 fingers (0.05 to 0.09 in a device sweep): 58 pA of gate current at tt and 168 pA at ff_1v32_70c, the gate 0.31 V above VDAC, the search at code 0 at all three corners and VS 137 mV from its target at tt.

Each misses the shared-node row or worsens its figure by far more than a tenth, so the pMOS stays 4u/0.13u in moderate inversion, and the row inversion_pmos stays on the pending list.
