# Moolark

Moolark is one readout channel for a hybrid-pixel X-ray chip on IHP SG13G2: a self-calibrating charge-sensitive amplifier (CSA) followed by a CR-RC shaper, delivered as hard IP for analog designers. It runs from one 1.2 V supply (1.08 to 1.32 V, 0 to 70 C) on sg13_lv devices and reads a 1 pF sensor with 100 pA of leakage at about 200 ns peaking.

The CSA is a cascoded current-reuse inverter with both input devices in weak inversion. The nMOS gate is the input, and the pMOS gate is AC-coupled through C_c and biased from a 6-bit trim DAC through a MOS pseudo-resistor. At enable, a successive-approximation search (SystemVerilog, run inside ngspice through d_cosim and Verilator) trims the DAC until the shared source node VS of the two input devices sits at its target, so the top current source keeps its headroom at every corner. The calibration switches open one cycle before DONE rises, the comparator clock stops and its latch is cleared, and the channel accepts charge. The CSA is drawn in Magic and every row is simulated with its extracted netlist. The design notes (doc/design.md) explain the choices, with the noise trade and the reset.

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

## Results

RESULTS_INTRO

RESULTS_TABLE

Every row not met and every part not yet built is listed with its reason in `signoff/pending`, which CI prints. The design review table with its runs is in doc/design_review.rst, the failures met on the way in doc/failures.md, the corner crossings in doc/crossings.md and the calibration Monte Carlo in doc/mismatch.md.

## The drawn CSA

![moolark_csa layout](doc/moolark_csa_layout.png)

`xschem/moolark_csa.tcl` draws the CSA with the kit's own device generators in Magic, 23,248 um². The mirror reference and its ten units sit in a common-centroid row with dummies, each beside its degeneration resistor. The pseudo-resistor sits beside its replica and the reset beside its gate hold. The pMOS input and cascode have their own n-well tied to VS, the reset its own n-well tied to the CSA output, and the input is guarded. `make layout` writes the GDS and `make layout-plot` redraws the picture above (`scripts/render_layout.py`). The drawn cell has its own configuration, `signoff/moolark_csa.toml`, which judges DRC, LVS and the extracted netlist, with the amplifier's loop bench on it:

CSA_RESULTS

`make rules` measures two of the kit's rules on the drawn GDS as the specification states them, with the project's own script (`moolark/rules.py`): the distance from every part of an N+ area outside a well to a substrate tie (LU.b, at most 20 um), and the space beside wide Metal1 to Metal5 and TopMetal2 lines. RULES_RESULT

## Getting started

On a fresh machine with the kit under `$PDK_ROOT` and the tools of this workplace on the path, these commands build the netlists, the d_cosim library and the drawn CSA, run the channel at typical and print its figures, and run the tests:

```
make all && signoff sim signoff/moolark.toml channel --corner tt_1v20_27c --samples 0
make test
```

CHANNEL_TIME

| Target | What it does |
|---|---|
| `make all` | netlists of the leaf cells, the d_cosim library, the drawn CSA's GDS |
| `make test` | pytest on the measurement package, the rule script and the d_cosim smoke deck |
| `make rules` | the LU.b and wide-metal measurement on the drawn CSA |
| `make signoff` | the whole sign-off of both configurations, as CI runs it |
| `make crossings` | every bench once at the six crossings of the specification's ranges (outside CI) |
| `make mismatch` | the channel bench over 50 mismatch samples at tt_1v20_27c and 20 at ff_1v08_70c (outside CI) |
| `make cmp-offset` | the comparator bench over 10 mismatch samples, with its offset sigma (outside CI) |
| `make layout-plot` | redraws the layout picture |

The sign-off itself is `make signoff`, which runs `signoff run signoff/moolark.toml` and `signoff run signoff/moolark_csa.toml`. `signoff` is a tool this project needs and does not contain; only a last line of `SIGNOFF PASS` from it is signed off. `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending` with its reason. CI (`.ci/run`) installs what it uses, builds, runs the tests and the rule script, prints the pending list and runs the whole sign-off. CI_TIME

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells: moolark_csa (with its layout script moolark_csa.tcl), moolark_shaper, moolark_bias, moolark_dac (generated by `scripts/gen_dac.py`), moolark_cmp |
| `spice/` | hand-written levels above: moolark_analog, moolark_channel |
| `rtl/` | moolark_cal, the calibration logic |
| `benches/` | ngspice decks, one for each group of rows, the block benches of the design review and the study benches |
| `moolark/` | measurement package (ENC, peaking time, INL, noise shares), the rule script and the crossings summary |
| `signoff/` | the sign-off configurations, the copies of the locked limits, and the pending list |
| `crossings/` | the project's own configuration for the corner crossings and the mismatch runs |
| `mk/` | make targets for the layout, the rules, the crossings and the d_cosim library |
| `tests/` | pytest tests, test inputs in `tests/cases/`, planted faults in `tests/faults/` |
| `scripts/` | the DAC generator and the layout renderer |
| `doc/` | design notes, the design review table, design failures, crossings and mismatch records |
