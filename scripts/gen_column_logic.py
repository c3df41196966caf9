#!/usr/bin/env python3
"""Type out moolark_column_cal's d_cosim top, its SPICE logic subcircuit and its smoke deck for a channel count."""

import argparse
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BITS = 6
FULL_SCALE = (1 << BITS) - 1
WORD = 32
LINE = 112
CHANNEL_COUNTS = (4, 16, 17, 64)

# ngspice keeps every token of an XSPICE instance line in a table of 512 entries while it reads the line, two for
# each connection and 15 more, and never checks the bound. A longer line overwrites the memory behind the table:
# beyond 398 connections the run crashes at once, and below that it can stop later (a 28-channel instance of 397
# connections crashed in its control section). We keep every instance within the table, so one d_cosim instance
# carries at most 17 channels.
XSPICE_TOKENS = 512

# smoke deck stand-ins: VS against its target, and the discriminator's threshold against the shaper's baseline
TARGET = 0.85
LSB = 4e-3
BASELINE = 0.6
THRESHOLD_LSB = 2e-3


def check_channels(channels):
    if isinstance(channels, bool) or not isinstance(channels, int) or channels < 1:
        raise ValueError(f"a column needs a whole number of channels, 1 or more, not {channels!r}")


def words(width):
    """(low, high) bit of each d_cosim port that holds a vector of this width, 32 bits at most."""
    return [(low, min(low + WORD - 1, width - 1)) for low in range(0, width, WORD)]


def wrap(items, first="", rest="+ "):
    """Netlist words as lines of at most LINE characters, continued with '+'."""
    lines, line = [], first
    for word in items:
        if line.strip() and len(line) + 1 + len(word) > LINE:
            lines.append(line)
            line = rest + word
        else:
            line = f"{line} {word}" if line.strip() else line + word
    lines.append(line)
    return lines


def cosim_name(channels):
    return f"moolark_column_cosim_{channels}"


def subcircuit_name(channels):
    return f"moolark_column_logic_{channels}"


def library(channels):
    return f"moolark_column_cal_{channels}.so"


def flat_bit(prefix, index):
    """Pin of bit index of the flat code or thr vector: bit index % 6 of channel index // 6."""
    return f"{prefix}{index // BITS}_{index % BITS}"


def pins(channels):
    check_channels(channels)
    decisions = [f"DEC{channel}" for channel in range(channels)]
    hits = [f"HIT{channel}" for channel in range(channels)]
    codes = [flat_bit("CODE", index) for index in range(BITS * channels)]
    thresholds = [flat_bit("THR", index) for index in range(BITS * channels)]
    return ["VDD", "VSS", "CLK", "EN", "DONE", "CAL", "CMP_EN", *decisions, *hits, *codes, *thresholds]


def ports(channels):
    """(port, [(pin, digital node)]) of the d_cosim top in declaration order, each port's bits from its MSB down."""
    inputs = [("ctl_in", [("en_buf", "en_d"), ("clk_buf", "clk_d")])]
    for prefix, name in (("DEC", "cmp_in"), ("HIT", "hit_in")):
        inputs += [(f"{name}_{index}", [(f"{prefix}{channel}", f"{prefix.lower()}{channel}_d")
                                        for channel in range(high, low - 1, -1)])
                   for index, (low, high) in enumerate(words(channels))]
    outputs = [("ctl_out", [("done_a", "done_d"), ("cmp_en_a", "cmp_en_d"), ("cal_a", "cal_d")])]
    for prefix, name in (("CODE", "code_out"), ("THR", "thr_out")):
        outputs += [(f"{name}_{index}", [(flat_bit(prefix, bit), flat_bit(prefix, bit).lower() + "_d")
                                         for bit in range(high, low - 1, -1)])
                    for index, (low, high) in enumerate(words(BITS * channels))]
    return inputs, outputs


def storage(bits):
    """Width of the C type that holds a port of this many bits in Verilator's model."""
    return next(size for size in (8, 16, 32) if bits <= size)


def bridge_order(declared):
    """Ports in the order of Verilator's model header, which d_cosim follows: by the width of their C type, and in
    declaration order within one width."""
    return sorted(declared, key=lambda port: storage(len(port[1])))


def connections(channels):
    """Bits of the one d_cosim instance: {en, clk}, cmp and hit in, {done, cmp_en, cal}, code and thr out."""
    return 2 + 2 * channels + 3 + 2 * BITS * channels


def most_connections():
    return (XSPICE_TOKENS - 15) // 2


def check_instance(channels):
    check_channels(channels)
    if connections(channels) > most_connections():
        most = (most_connections() - 5) // (2 + 2 * BITS)
        raise ValueError(f"{channels} channels need a d_cosim instance of {connections(channels)} connections, and "
                         f"ngspice reads at most {most_connections()} in one XSPICE instance, so one instance carries "
                         f"at most {most} channels")


def vector(nodes):
    """An XSPICE vector as words for wrap."""
    nodes = list(nodes)
    return [f"[{nodes[0]}", *nodes[1:-1], f"{nodes[-1]}]"] if len(nodes) > 1 else [f"[{nodes[0]}]"]


def cosim_top(channels):
    check_channels(channels)
    width = BITS * channels
    declared = [("input", 2, "ctl_in")]
    for name in ("cmp_in", "hit_in"):
        declared += [("input", high - low + 1, f"{name}_{index}") for index, (low, high) in enumerate(words(channels))]
    declared.append(("output", 3, "ctl_out"))
    for name in ("code_out", "thr_out"):
        declared += [("output", high - low + 1, f"{name}_{index}") for index, (low, high) in enumerate(words(width))]

    digits = len(str(WORD - 1))
    declarations = [f"    {direction:<6} logic [{bits - 1:>{digits}}:0] {name}" for direction, bits, name in declared]
    lines = [
        f"// d_cosim top of moolark_column_cal for {channels} channels, generated by scripts/gen_column_logic.py",
        "// ngspice's Verilator shim reaches each port bit through an int shift, so no port is wider than 32 bits.",
        "",
        f"module {cosim_name(channels)} (",
        ",\n".join(declarations),
        ");",
        "",
        f"  logic [{channels - 1}:0] cmp, hit;",
        f"  logic [{width - 1}:0] code, thr;",
        "",
    ]
    for signal, name in (("cmp", "cmp_in"), ("hit", "hit_in")):
        lines += [f"  assign {signal}[{high}:{low}] = {name}_{index};"
                  for index, (low, high) in enumerate(words(channels))]
    for signal, name in (("code", "code_out"), ("thr", "thr_out")):
        lines += [f"  assign {name}_{index} = {signal}[{high}:{low}];"
                  for index, (low, high) in enumerate(words(width))]
    lines += [
        "",
        "  moolark_column_cal #(",
        f"      .CHANNELS({channels})",
        "  ) column (",
        "      .clk   (ctl_in[0]),",
        "      .en    (ctl_in[1]),",
        "      .cmp,",
        "      .hit,",
        "      .code,",
        "      .thr,",
        "      .cal   (ctl_out[0]),",
        "      .cmp_en(ctl_out[1]),",
        "      .done  (ctl_out[2])",
        "  );",
        "",
        "endmodule",
    ]
    return "\n".join(lines) + "\n"


def logic_subcircuit(channels):
    check_instance(channels)
    name = subcircuit_name(channels)
    inputs, outputs = ports(channels)
    lines = [
        f"* {name}: moolark_column_cal for {channels} channels in d_cosim, generated by scripts/gen_column_logic.py",
        "* Its library is built by `make cosim`, and $ROOT is replaced by the project's root before ngspice reads",
        "* this file.",
        "",
        *wrap(pins(channels), f".subckt {name}"),
        "",
        "* clock and enable buffers",
        "xclk clk_buf CLK VDD VSS sg13g2_buf_1",
        "xen en_buf EN VDD VSS sg13g2_buf_1",
        "",
        f"* one bridge for each port of {cosim_name(channels)}",
    ]
    for port, bits in inputs:
        lines += wrap([*vector(pin for pin, _ in bits), *vector(node for _, node in bits), "column_in"], f"a{port}")
    for port, bits in outputs:
        lines += wrap([*vector(node for _, node in bits), *vector(pin for pin, _ in bits), "column_out"], f"a{port}")
    lines += [
        "",
        "* The bridge bits fill the ports in the order of Verilator's model header, each port from its MSB down:",
        "* ports of up to 8, 16 and 32 bits in turn, and in declaration order within each.",
        *wrap([*vector(node for _, bits in bridge_order(inputs) for _, node in bits),
               *vector(node for _, bits in bridge_order(outputs) for _, node in bits), "column_cal"], "acolumn"),
        "",
        "* Bridge edges are set to those of a kit cell, since XSPICE's default is 1 ns.",
        ".model column_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p)",
        f'.model column_cal d_cosim(simulation="$ROOT/build/cosim/{library(channels)}" delay=100p)',
        ".model column_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p "
        "input_load=1e-15)",
        "",
        "* pin drivers",
        "* CAL and CMP_EN reach kit gates in every channel along the column, 0.15 and 0.35 pF of inputs at 64",
        "* channels with the wire beside them. The drivers are sized for 64 channels at every channel count, so that",
        "* a short column standing in for the full one runs the same cells.",
        "xdone DONE done_a VDD VSS sg13g2_buf_1",
        "xcal CAL cal_a VDD VSS sg13g2_buf_16",
        "xcmpen CMP_EN cmp_en_a VDD VSS sg13g2_buf_16",
        ".ends",
    ]
    return "\n".join(lines) + "\n"


def answers(channels):
    """(first, second) shared-node and threshold codes of each channel in the smoke deck.

    The two calibrations end at complementary codes, so every code and threshold bit of every channel is read back
    both high and low, and every comparator and discriminator input is driven both ways. The first codes step by 41,
    which shares no factor with 64, so no two channels share a code, and a channel's two codes differ by an odd
    number, so they never match.
    """
    check_channels(channels)
    result = []
    for channel in range(channels):
        code = (41 * channel + 5) % (FULL_SCALE + 1)
        threshold = (23 * channel + 50) % (FULL_SCALE + 1)
        result.append({"code": (code, FULL_SCALE - code), "thr": (threshold, FULL_SCALE - threshold)})
    return result


def stand_ins(channels):
    """VS and the threshold at code 0, for each channel and calibration.

    Both fall one step a code and sit half a step past their answer, so every decision has half a step of margin.
    """
    return [{"vs_start": tuple(round(TARGET + LSB * (code + 0.5), 6) for code in answer["code"]),
             "threshold_start": tuple(round(BASELINE + THRESHOLD_LSB * (code + 0.5), 6) for code in answer["thr"])}
            for answer in answers(channels)]


def number(value):
    return f"{value:.6g}"


def smoke_deck(channels):
    check_instance(channels)
    name = subcircuit_name(channels)
    lines = [
        f"* Column calibration logic for {channels} channels in d_cosim with behavioural stand-ins, generated by "
        "scripts/gen_column_logic.py",
        ".lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt",
        ".include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice",
        f".include $ROOT/spice/{name}.spice",
        "",
        f".param vdd=1.2 target={number(TARGET)} lsb={number(LSB * 1e3)}m baseline={number(BASELINE)} "
        f"threshold_lsb={number(THRESHOLD_LSB * 1e3)}m",
        ".option method=gear reltol=1e-4 chgtol=1e-16",
        ".temp 27",
        "",
        "vdd vdd 0 {vdd}",
        "",
        "* CLK at 1 MHz, EN rising 0.2 us before a rising CLK edge, then again 0.3 us after one",
        "vclk clk_src 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)",
        "rclk clk_src CLK 1k",
        "ven en_src 0 pwl(0 0 2.3u 0 2.302u {vdd} 15u {vdd} 15.002u 0 17.8u 0 17.802u {vdd})",
        "ren en_src EN 1k",
        "",
        "* The stand-ins move to their second answers while EN is low.",
        "vsecond second 0 pwl(0 0 16u 0 16.1u 1)",
        "",
        *wrap([*pins(channels)[2:], name], "xlogic vdd 0"),
        "cdone DONE 0 5f",
        f"ccal CAL 0 {2 * channels}f",
        "",
        "* comparator stand-in: VS against the target, latched on the rising edge of CLK and CMP_EN and cleared",
        "* while CMP_EN is low, as moolark_cmp does",
        "xand cmp_clk CLK CMP_EN vdd 0 sg13g2_and2_1",
        "xclr cmp_clr CMP_EN vdd 0 sg13g2_inv_1",
        "aclock [cmp_clk cmp_clr] [cmp_clk_d cmp_clr_d] smoke_in",
        *wrap([*vector(f"above{channel}" for channel in range(channels)),
               *vector(f"above{channel}_d" for channel in range(channels)), "smoke_in"], "aabove"),
        *[f"alatch{channel} above{channel}_d cmp_clk_d NULL cmp_clr_d dec{channel}_d NULL smoke_latch"
          for channel in range(channels)],
        *wrap([*vector(f"dec{channel}_d" for channel in range(channels)),
               *vector(f"DEC{channel}" for channel in range(channels)), "smoke_out"], "adec"),
        ".model smoke_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=10p fall_delay=10p)",
        ".model smoke_latch d_dff(clk_delay=20n reset_delay=1n)",
        ".model smoke_out dac_bridge(out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=100p t_fall=100p "
        "input_load=1e-15)",
    ]

    # Each channel's VS and threshold fall one step a code from their own starts. The threshold goes through an RC
    # because a comparison straight on a stepping code stops ngspice with a timestep too small.
    for channel, (answer, stand_in) in enumerate(zip(answers(channels), stand_ins(channels))):
        first, second = stand_in["vs_start"]
        threshold_first, threshold_second = stand_in["threshold_start"]
        lines += [
            "",
            f"* channel {channel}: codes {answer['code'][0]} and {answer['code'][1]}, "
            f"thresholds {answer['thr'][0]} and {answer['thr'][1]}",
        ]
        for value, prefix in ((f"code{channel}", "CODE"), (f"thr{channel}", "THR")):
            terms = [f"{1 << bit}*(v({prefix}{channel}_{bit}) > {{vdd/2}} ? 1 : 0)" for bit in range(BITS - 1, -1, -1)]
            lines += wrap([terms[0], *(f"+ {term}" for term in terms[1:])], f"b{value} {value} 0 v =")
        lines += [
            f"bvs{channel} vs{channel} 0 v = {number(first)}*(1 - v(second)) + {number(second)}*v(second) "
            f"- lsb*v(code{channel})",
            f"babove{channel} above{channel} 0 v = v(vs{channel}) > target ? {{vdd}} : 0",
            f"bthreshold{channel} threshold_src{channel} 0 v = {number(threshold_first)}*(1 - v(second)) + "
            f"{number(threshold_second)}*v(second) - threshold_lsb*v(thr{channel})",
            f"rthreshold{channel} threshold_src{channel} threshold{channel} 10k",
            f"cthreshold{channel} threshold{channel} 0 1p",
            f"bhit{channel} HIT{channel} 0 v = baseline < v(threshold{channel}) ? {{vdd}} : 0",
        ]

    saved = [f"code{channel} thr{channel}" for channel in range(channels)]
    lines += [
        "",
        ".control",
        "save vdd CLK EN DONE CAL CMP_EN cmp_clk",
        *wrap(saved, "save", "save "),
        "tran 5n 32u",
        "let level = v(vdd)[0] / 2",
        'set half = "$&level"',
        "",
        "meas tran en_first when v(EN)=$half rise=1",
        "meas tran en_second when v(EN)=$half rise=2",
        "meas tran done_first when v(DONE)=$half rise=1",
        "meas tran done_second when v(DONE)=$half rise=2",
        "let smoke_cycles_first = (done_first - en_first) / 1u",
        "let smoke_cycles_second = (done_second - en_second) / 1u",
        "",
        "* codes, comparator clock enable and cal 1 us after each done",
        "let sample_first = done_first + 1u",
        "let sample_second = done_second + 1u",
        "meas tran smoke_cmp_en_first find v(CMP_EN) at=$&sample_first",
        "meas tran smoke_cmp_en_second find v(CMP_EN) at=$&sample_second",
        "meas tran smoke_cal_first find v(CAL) at=$&sample_first",
        "meas tran smoke_cal_second find v(CAL) at=$&sample_second",
        "let channel = 0",
        f"while channel lt {channels}",
        "  meas tran code_first find v(code$&channel) at=$&sample_first",
        "  meas tran code_second find v(code$&channel) at=$&sample_second",
        "  meas tran thr_first find v(thr$&channel) at=$&sample_first",
        "  meas tran thr_second find v(thr$&channel) at=$&sample_second",
        "  let smoke_code_first_$&channel = code_first",
        "  let smoke_code_second_$&channel = code_second",
        "  let smoke_thr_first_$&channel = thr_first",
        "  let smoke_thr_second_$&channel = thr_second",
        "  print smoke_code_first_$&channel smoke_code_second_$&channel smoke_thr_first_$&channel "
        "smoke_thr_second_$&channel",
        "  let channel = channel + 1",
        "end",
        "",
        "* comparator clock edges in each calibration, and after each done",
        "let high = v(cmp_clk) gt $half",
        "let smoke_edges_first = 0",
        "let smoke_edges_second = 0",
        "let smoke_edges_after_done = 0",
        "let count = length(time)",
        "let index = 1",
        "while index lt count",
        "  if high[index] gt high[index - 1]",
        "    let moment = time[index]",
        "    if moment lt en_second",
        "      let smoke_edges_first = smoke_edges_first + 1",
        "    else",
        "      let smoke_edges_second = smoke_edges_second + 1",
        "    end",
        "    if (moment gt done_first) and (moment lt en_second)",
        "      let smoke_edges_after_done = smoke_edges_after_done + 1",
        "    end",
        "    if moment gt done_second",
        "      let smoke_edges_after_done = smoke_edges_after_done + 1",
        "    end",
        "  end",
        "  let index = index + 1",
        "end",
        "print smoke_cycles_first smoke_cycles_second smoke_edges_first smoke_edges_second smoke_edges_after_done",
        "print smoke_cmp_en_first smoke_cmp_en_second smoke_cal_first smoke_cal_second",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def outputs(channels):
    """{path: text} of everything typed out for one channel count, and why the SPICE files are left out if they are."""
    files = {ROOT / "rtl" / f"{cosim_name(channels)}.sv": cosim_top(channels)}
    try:
        check_instance(channels)
    except ValueError as error:
        return files, str(error)
    files[ROOT / "spice" / f"{subcircuit_name(channels)}.spice"] = logic_subcircuit(channels)
    files[ROOT / "tests" / "cases" / f"column_cosim_smoke_{channels}.sp"] = smoke_deck(channels)
    return files, ""


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("channels", type=int, nargs="*", default=list(CHANNEL_COUNTS),
                        help=f"channel counts to type out (default {' '.join(map(str, CHANNEL_COUNTS))})")
    arguments = parser.parse_args()
    for channels in arguments.channels:
        try:
            files, left_out = outputs(channels)
        except ValueError as error:
            parser.error(str(error))
        for path, text in files.items():
            path.write_text(text)
        if left_out:
            print(f"d_cosim top only: {left_out}")


if __name__ == "__main__":
    main()
