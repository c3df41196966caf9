# Calibration logic

moolark_cal is the successive-approximation search that trims the shared node VS (see the Calibration section of the design notes). Its synchroniser, state machine and bit pointer sit in a module of their own, moolark_cal_sequencer, which moolark_cal wraps with its code register and which the column's controller moolark_column_cal shares (see The column's controller below). EN is brought in through two flip-flops on the rising edge of CLK, and everything behind them moves on the falling edge, so the DAC has half a cycle to settle before the comparator decides on the next rising edge. The search tests the six code bits from the MSB, opens the switches in a RELEASE cycle and then raises DONE. EN low clears the block at once, so every enable starts a fresh search from mid-scale.

The block has three checks of its own, each a bench of the sign-off configuration: the Verilator testbench around a model of the trim loop (`logic`, rows logic_bench and logic_reset, with the Icarus reset test), and the stock OpenROAD flow (`flow`, rows logic_routed, logic_slack_slow and logic_slack_fast). Neither depends on a process corner, so both run once and signoff reports them at tt_1v20_27c.

| Target | What it runs |
|---|---|
| `make logic` | the logic bench and then the reset test; it exits non-zero when a check fails |
| `make logic-figures` | the same two for the `logic` bench of the sign-off, which judges the printed failure count itself, so this target exits 0 when the benches ran, whatever they found |
| `make logic-bench`, `make reset-test` | one of the two |
| `make flow` | the flow in `build/flow`, and its figures |

## Timing constraints

`rtl/moolark_cal.sdc` holds the block's own constraints. The flow adds a 5% derate on every delay in `flow/constraint.sdc` (early 0.95, late 1.05).

| Port | Constraint | Why |
|---|---|---|
| CLK (`in_bus[0]`) | 1 MHz clock | the calibration clock |
| comparator decision (`in_bus[2]`) | 0 to 200 ns after the rising edge | the comparator decides on the rising edge and the logic reads it on the falling edge. Its slowest decision is 18.8 ns (comparator bench at ff_1v32_70c, `signoff sim signoff/moolark.toml csa_droop dac_step cmp shaper_loop --corner tt_1v20_27c,ss_1v08_0c,ff_1v32_70c --samples 0 -j 4` of 2026-12-25) |
| EN (`in_bus[1]`) | false path | see below |
| `out_bus` | 0 to 100 ns before the rising edge, 10 fF | the DAC, the switches and the comparator clock gate |

EN has no timing relation to CLK. It only clears the two synchroniser flip-flops and lets them go, so every path from the pin is false. A release of EN close to a rising edge can leave the first flip-flop metastable, and the second one gives it a whole cycle to resolve. The logic bench checks this crossing by sweeping the phase of EN against CLK (below).

## Logic bench

`benches/logic/cal_tb.cpp` drives the RTL in Verilator with every register started at a random value (`--x-initial unique`, a new seed for each calibration). The loop is modelled as VS(code) = VS0 - slope x code, and the comparator says whether VS plus its offset is above the target. The model's ranges come from the design's own runs:

| Quantity | Range in the bench | From |
|---|---|---|
| slope | 2.0 to 2.8 mV a code | the DAC step, 2.37 to 2.47 mV over the three sign-off corners (dac_step bench) |
| target | 0.85 to 1.20 V | the comparator's common-mode range |
| comparator offset | normal, sigma 2 mV | the budget of the design review's finding 5 (1.49 mV measured over ten samples) |
| threshold code | 14 to 52 for 80% of the loops, below 0 or above 63 for the rest | trim codes 20 to 46 at the sign-off corners, 24 to 42 at the crossings and 24 to 36 in the Monte Carlo |

The draws come from the 64-bit Mersenne twister with a fixed seed, so every run checks the same calibrations. The bench runs five groups:

| Group | Calibrations | What varies |
|---|---|---|
| thresholds | 140 | the threshold 0.3 and 0.7 LSB above every code from -3 to 66, so also beyond both ends of the range, with no offset |
| EN phases | 1140 | 20 loops at each of 57 phases of EN after a rising edge of CLK: every 20 ns, and 1 ps and 1 ns beside both edges |
| random loops | 3000 | drawn loops |
| EN dropped and raised | 1000 | EN dropped at any time up to 12 us after it rose, for 1 ns to 3 us, and raised again on another loop |
| clock stopped | 1000 | CLK held high or low for 1 to 20 us, starting at any time up to 11 us after EN |

The other groups take their EN phase from the 57 in turn. Every calibration is watched for 40 clock periods after its last enable, and each is checked for the following:

| Check | Failure printed |
|---|---|
| the final code is the one an exact search finds, the highest code whose VS is still above the target (0 below the range, 63 above it, so never a wrap) | wrong final code |
| DONE within 12 clock periods of EN, and within 12 rising edges when the clock stops | done later than 12 clock periods after EN, more than 12 clock cycles to done |
| six comparator decisions, the first after the two synchroniser edges and the settling cycle | not six comparator decisions before done, first decision before the settling cycle |
| the comparator clock (CLK and CMP_EN) never rises after DONE, with EN or `cal` low, or less than half a cycle after a code change, and CMP_EN never rises while CLK is high | comparator clocked after done, and four more |
| code, `cal` and CMP_EN change only on a falling edge of CLK | outputs changed on a rising CLK edge |
| `cal` stays high through the search and falls at least a cycle before DONE, and the code stays put from then on | cal low before the search ended, cal fell less than a cycle before done, code moved after cal fell |
| EN low sets mid-scale, `cal` high, CMP_EN and DONE low at once, and holds them | EN low did not clear the outputs, outputs not at reset while EN is low |
| nothing moves after DONE | outputs moved after done |

It prints `calibrations_checked`, the number of EN phases, the longest time from EN to DONE in clock periods (`cal_cycles_max`) and in rising edges (`cal_edges_max`), and `bench_failures`, the number of distinct failures summed over the calibrations (row logic_bench, at most 0). The first 20 failures are printed with their case.

Two of the design review's findings are covered here. Finding 5 (no rounding step, and the code never wraps) by the thresholds group and the wrong-final-code check, and finding 12 (the cycle count) by the EN phases group with the done-within-12 checks and `cal_cycles_max`.

## Reset test

`benches/logic/cal_reset_tb.sv` runs two copies of the RTL in Icarus with every input defined from time zero. One is reset by the clock running with EN low and then calibrates once, and the other by a pulse on EN with the clock stopped. `reset_unknown_outputs` counts the output bits that are X or Z just before any rising edge after the first falling one, through the calibration and three cycles after DONE, and in the stopped copy after its pulse (row logic_reset, at most 0). A defined but wrong reset value (anything but mid-scale with `cal` high) ends the run with an error. In simulation the EN clear acts on an edge, so a copy with EN low from time zero and no clock edge would keep its X, whereas the flip-flops clear on the level in silicon. That is why each copy is reset by one of the two events that can follow power-up.

`make test` also runs the reset test on a copy of the RTL with the code register left out of the clear (`tests/faults/cal_code_clear_dropped.patch`), where it must count the unknown bits and end with an error.

## Flow

`flow/run.sh` takes moolark_cal through the stock ORFS flow for ihp-sg13g2 in `build/flow` (or in signoff's run folder), with the settings in `flow/config.mk`. Both Liberty corners are loaded, so that repair sees setup at the slow corner (1.08 V, 125 C) and hold at the fast one (1.32 V, -40 C). The clock tree keeps the kit's fanout limit of 8. `flow/slack.tcl` then reads the routed database with both corners, extracts parasitics again and writes the worst setup and hold slack at each corner, with the worst paths beside them. We extract again because the clock tree buffers are named after the clock bit (`in_bus[0]`) with bare brackets, and those names do not survive the flow's own SPEF round trip, which would leave the clock leaves without parasitics. `python3 -m moolark.flow` reads the detailed router's violation count and the slack report, and fails on a missing report or a line that it cannot read. It prints `drc_violations`, `worst_slack_slow_ns` and `worst_slack_fast_ns`, the lower of setup and hold at each corner, rounded down to 0.1 ps.

## Results

All from `signoff sim signoff/moolark.toml logic --corner tt_1v20_27c --samples 0` and `signoff sim signoff/moolark.toml flow --corner tt_1v20_27c --samples 0` of 2026-12-25, on the RTL with the sequencer in its own module.

| Row or figure | Limit | Value |
|---|---|---|
| logic_bench (`bench_failures`) | at most 0 | 0, over 6280 calibrations |
| `cal_cycles_max`, `cal_edges_max` | 12 | 10.5 periods from EN to DONE (EN just after a rising edge), 10 rising edges |
| logic_reset (`reset_unknown_outputs`) | at most 0 | 0 |
| logic_routed (`drc_violations`) | at most 0 | 0 |
| logic_slack_slow | at least 0 ns | 0.2956 ns, hold from the first synchroniser flip-flop to the second |
| logic_slack_fast | at least 0 ns | 0.1246 ns, the same path |

The routed block has 1301 um² of cell area in its 100 um square core. Its worst setup slack is 299.4 ns at the slow corner, from the comparator input to the kept bits on the falling edge. The logic bench takes under 10 s with its build, and the flow about 53 s on two cores. Before the sequencer moved to its own module the slack was 0.2945 and 0.1243 ns. Yosys proved the two versions of moolark_cal equivalent, and an Icarus comparison of the two over 1181 random calibrations found no difference.

The planted logic fault (`tests/faults/cal_bit_count.patch`, now on the sequencer) ends the search after five bits, so the LSB of the code is never tested. On a copy of the project with the patch applied, the logic bench printed `bench_failures = 15716` (wrong final codes, five decisions, and `cal` low before the sixth), and 0 without it. There `make logic` exits 2, because the bench exits 1 when a check fails (finding R12 of the review of the third landing), while `make logic-figures` exits 0 with the same figures, which is what signoff needs to count the fault as caught.

## The column's controller

moolark_column_cal runs one moolark_cal_sequencer for the whole column and one slice for each channel. The sequencer broadcasts the bit under test, and at each decision edge slice k keeps that bit of its shared-node code when its comparator says VS is above the target and that bit of its threshold code when its discriminator's HIT is high. Both codes start at mid-scale, so the column is calibrated in the ten cycles of one channel.

| Port | Width | Function |
|---|---|---|
| clk, en | 1 | as for moolark_cal |
| cmp | CHANNELS | channel k's comparator decision |
| hit | CHANNELS | channel k's HIT |
| code | 6 CHANNELS | channel k's shared-node code at [6k+5:6k] |
| thr | 6 CHANNELS | channel k's threshold code at [6k+5:6k] |
| cal, cmp_en, done | 1 | shared |

For ngspice, `scripts/gen_column_logic.py` types out for each channel count a d_cosim top (`rtl/moolark_column_cosim_N.sv`) with ports of at most 32 bits, the SPICE subcircuit moolark_column_logic_N with its bridges and kit buffers (strong ones on CAL and CMP_EN, which reach every channel), and a smoke deck (`tests/cases/column_cosim_smoke_N.sp`) with behavioural stand-ins in which every channel ends at its own pair of codes. `make test` runs the smoke decks for 4, 16 and 17 channels, twice each from two EN phases, and checks both codes of every channel, DONE within 9.5 to 11 cycles, six comparator edges, none after DONE, and that a second enable calibrates again.

Two limits of ngspice shape this. First, Verilator's model header, which the d_cosim shim follows, sorts the ports by the size of their C type (8, 16 and 32 bits) and keeps the declaration order only within a size, so the generator orders the bridge bits that way and a test checks the order against each built library's headers. Second, ngspice reads an XSPICE instance line into a table of 512 tokens without a bound check. One d_cosim instance therefore holds at most 248 connections, which is 17 channels, and longer lines crash the run or corrupt memory. A 64-channel column needs 901 connections, so the generator writes only the d_cosim top for 64 channels, and `make column-full` runs the column as four runs of 16 channels (see the column notes). Because no buildable instance has an input port wider than 17 bits, no smoke deck drives bit 31 of an input port. Output bits 31 and above of the flat code and threshold vectors are driven both ways and read back in the 17-channel deck.
