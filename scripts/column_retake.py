#!/usr/bin/env python3
"""Take a column bench's figures again from the waveforms that its run wrote, without the hours of the run.

The quarter benches of make column-full write their saved waveforms before benches/column.ctl reads them. This
script builds a small ngspice deck that loads such a file, sets what the bench sets for the ctl (the channels, the
hit times, the roles and the stand-in current of the corner) and sources the ctl of this checkout, and runs it from
the project's root. A run that stopped early still gives its calibration figures; its later figures fail.
"""

import argparse
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import gen_column_bench as bench_generator  # noqa: E402


def standin(vdd):
    """The stand-in current of the benches' .param istandin, in amperes, for the corner's supply."""
    if vdd < bench_generator.STANDIN_LOW_V:
        return bench_generator.STANDIN_UA["low"] / 1e6
    if vdd > bench_generator.STANDIN_HIGH_V:
        return bench_generator.STANDIN_UA["high"] / 1e6
    return bench_generator.STANDIN_UA["typical"] / 1e6


def control_lines(bench):
    """The bench's lines after its transient and its write, up to and with the ctl's source line."""
    lines = bench.read_text().splitlines()
    start = next(n for n, line in enumerate(lines) if line.startswith("write "))
    end = next(n for n, line in enumerate(lines) if line.startswith("source benches/column.ctl"))
    return [line for line in lines[start + 1:end + 1] if line.strip()]


def deck(bench, raw, vdd):
    return "\n".join([f"retake of {bench.name} from {raw}", ".control", f"load {raw}",
                      f"let istandin = {standin(vdd):g}", *control_lines(bench), "quit", ".endc", ".end", ""])


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", type=Path, help="the bench deck, e.g. benches/column_quarter0.sp")
    parser.add_argument("raw", type=Path, help="the waveforms its run wrote")
    parser.add_argument("--vdd", type=float, default=1.2, help="the corner's supply, which sets the stand-in")
    args = parser.parse_args(argv)
    text = deck(ROOT / args.bench, args.raw.resolve(), args.vdd)
    deck_path = args.raw.resolve().with_suffix(".retake.sp")
    deck_path.write_text(text)
    result = subprocess.run(["ngspice", "-b", str(deck_path)], cwd=ROOT, capture_output=True, text=True)
    sys.stdout.write(result.stdout)
    return result.returncode


if __name__ == "__main__":
    sys.exit(main())
