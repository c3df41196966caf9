# Channel model

`model/moolark_channel.va` is a Verilog-A model of the whole channel after calibration, from the charge at the input to the shaper output, compiled by OpenVAF (`make model` writes `build/model/moolark_channel.osdi`). It is written as the channel's transfer and noise equations with no event functions, so it runs in ngspice's transient, AC and noise analyses alike. Its parameters are fitted at each corner by the `model` bench, which simulates the channel's blocks on transistors at that corner first. Every figure in this document comes from the model unless it says transistors.

## Equations

The CSA turns the collected current into a voltage on an effective feedback capacitance, with a rise pole, a pole-zero pair for the loss of loop gain across the shaper's band, and a reset that discharges it:

| Part | Equation | Parameters |
|---|---|---|
| rise and loop loss | i' = i (1 + s tau_zero) / ((1 + s tau_rise)(1 + s tau_pole)) | tau_rise, tau_pole, tau_zero |
| feedback and reset | cf_eff dv/dt = i' - i_reset tanh(v / v_reset), v_reset = i_reset tau_reset / cf_eff | cf_eff, tau_reset, i_reset |
| CR-RC pair | H = -G s tau / (1 + s tau/q + s^2 tau^2) | gain, tau_shaper, q_shaper |
| OTA pair | P = 1 / (1 + s tau_e/q_e + s^2 tau_e^2) | tau_extra, q_extra |
| output | out = baseline + P (H (v + e_s) + (1 - H) e_ota) | baseline |

For small signals the CSA's transimpedance is tau_reset / cf_eff over (1 + s tau_reset), so cf_eff is the charge gain's inverse and tau_reset the reset's time constant. The reset saturates at i_reset, which a 2 fC pulse already reaches. With q_shaper at 0.5 the CR-RC pair has two equal real poles, and the fitted q of about 0.55 holds the part of the OTA's loading that the second pair does not.

The noise has the three terms of the usual ENC analysis at the CSA input, and the same at the shaper:

| Source | Where it enters | Parameters |
|---|---|---|
| series white and flicker, e_w^2 + K_f / f | a voltage across c_input (1 pF, the sensor) | white_series, flicker_series |
| parallel white | a current at the input | white_parallel |
| OTA white and flicker | e_ota at the OTA's input, to the output through P (1 - H) | white_ota, flicker_ota |
| shaper series and parallel | e_s at the shaper input, the parallel current on c_shaper (1 pF, C1) | white_shaper_series, white_shaper_parallel |

The shaper's parallel term is the current noise of its feedback resistor R2, which reaches the output as H / (s C1). Only the products with the capacitances are observed, so the series and parallel terms are referred to c_input and c_shaper as given.

## Fit

The bench (`python3 -m moolark.model_bench`, a command bench in `signoff/moolark.toml`) runs four decks at the corner it is given, with the kit's header and the configuration's netlists:

1. The channel on transistors, with the sensor, the bench drive and the trim search of the other benches. After the search it takes the operating point, the output noise and the 2 fC pulse at OUT. Nothing is fitted to this run. Its pulse and noise are what the model is compared with.
2. The CSA block on transistors: the amplifier with its bias cell, trim DAC and decoupling capacitor, at the code that the search of deck 1 found, with the switches open and the shaper as its load. It gives the AC transfer to the CSA output, the noise there and the CSA's 2 fC pulse. The bench stops if the CSA's output here is more than 2 mV from the channel's.
3. The shaper alone on transistors, fed by its bias cell and driven at the CSA output's DC level, for its transfer and its own output noise. The bench stops if the shaper's baseline here is more than 2 mV from the channel's.
4. The fitted model in ngspice, with the 2 fC pulse and the output noise.

The CSA and shaper transfers are fitted by least squares on the complex log ratio (scipy), weighted by the response of the CSA block with its shaper load. The noise terms are non-negative least squares on the relative error of the power, weighted by each block's share of the output noise per decade. i_reset comes from the CSA output's decay after the 2 fC pulse of deck 2. cf_eff is then moved from its small-signal value to the CSA's gain at 2 fC in deck 2, in two passes of deck 4, because the reset's saturation changes the pulse. Before the design review of the third landing, cf_eff and i_reset came from the CSA output of deck 1, the very transient whose OUT peak is compared (finding R11). The fit code is `moolark/model_fit.py`, with tests on signals of known parameters in `tests/test_model_fit.py`.

The bench prints the model's 2 fC peak, peaking time and ENC beside the transistors', the fitted parameters (every `fit_` figure) and the relative rms error of each fit. `peak_err_pct` is the row model_agreement (at most 3%). The transistors' ENC here is taken like the noise bench's, but with the 2 fC pulse for the gain. The bench exits non-zero when a deck fails or a fit cannot be made.

Results of `make model-run` on 2026-12-27, which ran `signoff sim signoff/moolark.toml model --corner tt_1v20_27c,ss_1v08_0c,ff_1v32_70c --samples 0 -j 2 --out build/sim_model` on commit ee060fc (extracted CSA with the 200u/0.13u input nMOS, other cells as schematics, shaper gain C1/C2 of 4.0):

| Figure | tt_1v20_27c | ss_1v08_0c | ff_1v32_70c |
|---|---|---|---|
| peak at 2 fC, model / transistors (mV) | 33.59 / 33.65 | 33.44 / 33.49 | 32.70 / 32.80 |
| peak_err_pct | 0.19 | 0.13 | 0.30 |
| peaking time, model / transistors (ns) | 186.8 / 186.6 | 219.8 / 219.4 | 159.1 / 158.9 |
| ENC, model / transistors (e-) | 138.6 / 137.9 | 121.6 / 121.0 | 163.5 / 161.3 |
| trim code | 33 | 49 | 22 |
| cf_eff (fF), from the CSA block at 2 fC | 69.1 | 71.4 | 68.5 |
| CSA gain at 2 fC over its small-signal gain | -0.19% | -0.12% | +0.64% |
| tau_rise (ns) | 3.31 | 3.24 | 3.41 |
| tau_pole / tau_zero (ns) | 274 / 239 | 279 / 249 | 243 / 206 |
| tau_reset (us) | 4.53 | 5.73 | 3.27 |
| i_reset (nA) | 0.244 | 0.191 | 0.365 |
| shaper gain, tau (ns), q | 3.26, 154, 0.560 | 3.29, 185, 0.558 | 3.19, 129, 0.567 |
| OTA pair tau (ns), q | 6.25, 0.435 | 6.86, 0.426 | 5.99, 0.447 |
| series white (nV/rtHz), flicker at 1 kHz (nV/rtHz) | 5.99, 114 | 5.45, 93.9 | 6.53, 156 |
| parallel white (fA/rtHz) | 27.7 | 22.8 | 34.5 |
| OTA white, flicker at 1 kHz (nV/rtHz) | 19.2, 313 | 18.4, 304 | 20.6, 329 |
| shaper series (nV/rtHz), parallel (fA/rtHz) | 49.5, 193 | 49.6, 159 | 50.2, 242 |
| fit error: CSA, shaper, CSA noise, shaper noise (% rms) | 0.70, 0.16, 2.2, 7.2 | 0.49, 0.17, 1.7, 7.6 | 0.81, 0.17, 2.2, 7.2 |

With the CSA's parameters from its own block run the peak agrees within 0.3% at every corner, because the block's CSA sees the same shaper load as the channel's. The model's ENC is 0.5% above the transistors' at tt_1v20_27c and ss_1v08_0c and 1.4% above it at ff_1v32_70c (enc_err_pct, which is printed but is no row). At that corner the CSA's gain at 2 fC is 0.6% above its small-signal gain, against -0.2% and -0.1% at the other two, which accounts for about half of the gap. The transistors' ENC divides their small-signal output noise by the larger 2 fC peak, while the model's noise terms are referred to its input and follow its own gain when cf_eff is moved.

The CSA's parallel term (28 fA/rtHz at typical) is well above the shot noise of the 100 pA leakage (5.7 fA/rtHz), and it has not been split by device here. The shaper's parallel term is close to the 4kT/R noise of its 522 kOhm R2 (178 fA/rtHz at 27 C).

## Records on the model

These run outside CI as make targets, on the parameters that `make model-run` fitted in `build/sim_model` (the target runs the bench first when a corner's parameters are missing). Each writes its figures to `build/model/records/KIND.txt` and prints them. The figures below come from `make model-run model-linearity model-spectrum model-pileup` of 2026-12-27, with the parameters in the table above (976 s in all with the model bench, one or two ngspice threads at a time, beside CI and `make crossings`).

### Linearity

`make model-linearity` applies 0.1 to 10 fC in steps of 0.1 fC, 100 channels in one transient, and takes each peak against the baseline. INL is the largest deviation from the least-squares line in % of the fitted full scale (10 fC), over the specification's 0.5 to 10 fC and again from 0.1 fC.

| Corner | INL 0.5 to 10 fC | INL 0.1 to 10 fC | peak at 10 fC | gain over 0.5 to 10 fC |
|---|---|---|---|---|
| tt_1v20_27c | 0.15% | 0.21% | 169.9 mV | 16.63 to 16.99 mV/fC |
| ss_1v08_0c | 0.13% | 0.19% | 169.1 mV | 16.57 to 16.91 mV/fC |
| ff_1v32_70c | 0.19% | 0.26% | 166.0 mV | 16.19 to 16.60 mV/fC |

The model's only nonlinearity is the reset's saturation, which lets more of a large pulse through and raises the gain with charge by about 2%. At ss_1v08_0c that is close to what the transistors do, and the model's INL and 10 fC peak agree with theirs to within 0.01 points and 0.5%. At tt_1v20_27c and more at ff_1v32_70c the transistors' gain rises with charge inside the amplifier as well, from 16.16 mV/fC at 0.5 fC to 17.02 mV/fC at 10 fC at ff, which the model does not hold. There the model reads the INL at half the transistors' figure and the 10 fC peak 2.5% low, which is a miss of the model:

| Corner | INL, model / transistors | peak at 10 fC, model / transistors |
|---|---|---|
| tt_1v20_27c | 0.15% / 0.22% | 169.9 / 171.7 mV |
| ss_1v08_0c | 0.13% / 0.14% | 169.1 / 169.9 mV |
| ff_1v32_70c | 0.19% / 0.39% | 166.0 / 170.2 mV |

The transistors' figures come from the linearity bench (seven charges from 0.5 to 10 fC) of the sign-off run of CI on 2026-12-27 (`bash .ci/run` on a clean clone of commit ee060fc), on the same netlists. The model is fitted at 2 fC, and its linearity record does not stand in for that bench.

### Noise spectrum

`make model-spectrum` runs the model's output noise from 1 Hz to 1 GHz at 50 points a decade and integrates it against the 2 fC pulse.

| Corner | ENC 1 Hz to 1 GHz | ENC 1 kHz to 100 MHz | below 1 kHz alone | above 100 MHz alone | density at 1 Hz | peak density above 10 kHz |
|---|---|---|---|---|---|---|
| tt_1v20_27c | 138.8 e- | 138.5 e- | 9.7 e- | 2.5 e- | 9.9 uV/rtHz | 252 nV/rtHz at 575 kHz |
| ss_1v08_0c | 121.9 e- | 121.5 e- | 9.5 e- | 2.0 e- | 9.6 uV/rtHz | 241 nV/rtHz at 457 kHz |
| ff_1v32_70c | 163.7 e- | 163.4 e- | 10.5 e- | 3.0 e- | 10.4 uV/rtHz | 268 nV/rtHz at 724 kHz |

The band of the noise bench (1 kHz to 100 MHz) holds all but 0.4 e- of the ENC. Below 1 kHz the output noise is the OTA's flicker, which passes the shaper with a gain of one and moves the baseline slowly. Note that the fit saw only 1 kHz to 100 MHz, so the spectrum outside it is the fitted terms extended.

### Pile-up

`make model-pileup` sends 200 hits of 2 fC at Poisson times at each rate, one transient a rate with a 10 ns step, and takes the peak in the 600 ns after each hit against the nominal baseline. The shift is the mean peak's change from a lone hit. The draw is repeated with five seeds (2026 to 2030), and the table gives the mean shift over the five with its sample sigma.

| Corner | 20 kHz | 50 kHz | 100 kHz | 200 kHz | 500 kHz | 1 MHz | reset limit |
|---|---|---|---|---|---|---|---|
| tt_1v20_27c | +0.7 ± 1.2% | +1.9 ± 2.4% | +3.0 ± 3.0% | +7.7 ± 4.6% | +27 ± 8% | +59 ± 11% | 122 kHz |
| ss_1v08_0c | +0.8 ± 1.4% | +2.2 ± 2.5% | +3.3 ± 3.2% | +9.7 ± 5.1% | +32 ± 9% | +68 ± 12% | 95 kHz |
| ff_1v32_70c | +0.6 ± 1.0% | +1.7 ± 2.2% | +2.7 ± 2.8% | +5.2 ± 4.0% | +21 ± 8% | +49 ± 10% | 182 kHz |

The rate at which a draw's shift first passes 1% (interpolated on log rate, 20 kHz where the lowest rate already passes it):

| Corner | seed 2026 | 2027 | 2028 | 2029 | 2030 | mean ± sigma |
|---|---|---|---|---|---|---|
| tt_1v20_27c | 129 kHz | 70 kHz | 20 kHz | 26 kHz | 34 kHz | 56 ± 45 kHz |
| ss_1v08_0c | 109 kHz | 59 kHz | 20 kHz | 23 kHz | 32 kHz | 49 ± 37 kHz |
| ff_1v32_70c | 214 kHz | 77 kHz | 20 kHz | 30 kHz | 42 kHz | 76 ± 80 kHz |

The mean peak of 200 hits is set by the few pairs that land within a peaking time of each other, where the second hit rides on the first and reads high. Seed 2026, the only draw of the first record, has few such pairs and gave 129 kHz at tt_1v20_27c. The other draws pass 1% at 20 to 70 kHz, so with 200 hits the rate is known only to within a factor of several. The reset limit is the rate at which the hits' mean current reaches the reset's saturation current, i_reset / 2 fC. Above it the model's CSA output climbs for as long as the hits last, and the shaper output's baseline moves with the slope, which is the large shift at 200 kHz and beyond. The transistors' CSA would stop at a rail there instead, so the model says only that the channel cannot take 2 fC hits at that rate.

## Planted fault

`tests/faults/shaper_input_capacitor_size.patch` draws the shaper's input capacitor C1 at the size of its feedback capacitor C2, a slip between two lines of the same schematic. The shaper's gain C1/C2 falls from 4.0 to 1 and R1 C1 from 130 to about 33 ns. In the model bench at tt_1v20_27c on a patched clone of commit ee060fc (`signoff sim signoff/moolark.toml model --corner tt_1v20_27c --samples 0`, 2026-12-27) the fitted shaper gain fell from 3.26 to 1.54 and tau_shaper from 154 to 82 ns, the transistors' 2 fC peak from 33.65 to 14.74 mV and their ENC from 137.9 to 196.0 e-. The model followed the faulty shaper to within 0.62% of the transistors' peak, so the bench's own row, model_agreement, is met, and the fault shows in its fitted figures. The noise bench on the same patched clone gave 196.6 e- at tt_1v20_27c, 175.3 e- at ss_1v08_0c and 228.2 e- at ff_1v32_70c (`signoff sim signoff/moolark.toml noise --corner tt_1v20_27c,ss_1v08_0c,ff_1v32_70c --samples 0 -j 2`, 2026-12-27). The fault therefore fails the enc row at ff_1v32_70c, which is its entry in `signoff/moolark.toml`. Note that at tt_1v20_27c and ss_1v08_0c the patched channel meets the row, at tt by 3.4 e-. On the clean netlists the noise bench of the sign-off run gives 138.5 e- at tt_1v20_27c, 121.5 e- at ss_1v08_0c and 162.8 e- at ff_1v32_70c (CI of commit ee060fc, 2026-12-27), so without the fault the row is met at every corner.
