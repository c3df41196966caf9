"""Tables of the per-corner and per-sample figures in signoff's spec/values.csv."""

import argparse
import csv
import math
import re
import statistics
import sys
from pathlib import Path

HEADER = ["row", "where", "value", "unit", "netlist"]
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")
STATISTIC = re.compile(r"^\S+, \S+ of \d+ samples$")
WORST = {
    "high": lambda numbers, key: max(numbers, key=key),
    "low": lambda numbers, key: min(numbers, key=key),
    "magnitude": lambda numbers, key: max(numbers, key=lambda n: abs(key(n))),
}


class SummaryError(ValueError):
    pass


def read_values(path):
    """Entries of one values.csv as dicts with row, where, value (a float), unit and netlist."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise SummaryError(f"{path}: no such file") from None
    except OSError as err:
        raise SummaryError(f"{path}: cannot read ({err.strerror})") from None

    lines = csv.reader(text.splitlines())
    header = next(lines, None)
    if header != HEADER:
        raise SummaryError(f"{path}: header is {header}, expected {HEADER}")
    entries = []
    for number, fields in enumerate(lines, start=2):
        if not fields:
            continue
        if len(fields) != len(HEADER):
            raise SummaryError(f"{path}:{number}: {len(fields)} fields, expected {len(HEADER)}")
        entry = dict(zip(HEADER, fields))
        try:
            entry["value"] = float(entry["value"])
        except ValueError:
            raise SummaryError(f"{path}:{number}: '{entry['value']}' is not a number") from None
        if not math.isfinite(entry["value"]):
            raise SummaryError(f"{path}:{number}: '{fields[2]}' is not finite")
        if not entry["row"] or not entry["where"]:
            raise SummaryError(f"{path}:{number}: no row or no place")
        entries.append(entry)
    if not entries:
        raise SummaryError(f"{path}: no figures")
    return entries


def _number(value):
    return f"{value:.4g}"


# per-corner table

def corner_table(entries, corners):
    """Markdown table with one line for each row (and condition) and one column for each corner.

    `where` is the corner, or the corner and a condition such as cdet=2p; sample entries and
    statistics over samples are left out. A place outside `corners` is an error, and so is a
    figure given twice.
    """
    lines = {}
    for entry in entries:
        if SAMPLE.match(entry["where"]) or STATISTIC.match(entry["where"]):
            continue
        corner, _, condition = entry["where"].partition(" ")
        if corner not in corners:
            raise SummaryError(f"{entry['row']}: corner {corner} is not among {', '.join(corners)}")
        label = entry["row"] + (f" ({condition})" if condition else "")
        cells = lines.setdefault(label, {"unit": entry["unit"], "netlist": set(), "values": {}})
        if corner in cells["values"]:
            raise SummaryError(f"{label}: two figures at {corner}")
        cells["values"][corner] = entry["value"]
        cells["netlist"].add(entry["netlist"])
    if not lines:
        raise SummaryError("no per-corner figures")

    table = ["| Row | Unit | " + " | ".join(corners) + " | Netlist |",
             "|---|---|" + "---|" * len(corners) + "---|"]
    for label, cells in lines.items():
        values = [_number(cells["values"][c]) if c in cells["values"] else "" for c in corners]
        netlist = ", ".join(sorted(cells["netlist"]))
        table.append(f"| {label} | {cells['unit']} | " + " | ".join(values) + f" | {netlist} |")
    return "\n".join(table) + "\n"


# mismatch samples

def sample_summary(entries, row, worst):
    """Statistics of one row's mismatch samples, for each corner that has any.

    Returns a list of dicts: corner, count, mean, sigma (n - 1), lowest and highest with their
    samples, spread, and the worst value with its sample: the highest for worst="high", the
    lowest for "low", the largest in magnitude for "magnitude".
    """
    if worst not in WORST:
        raise SummaryError(f"worst must be one of {', '.join(WORST)}, not '{worst}'")
    by_corner = {}
    for entry in entries:
        if entry["row"] != row:
            continue
        match = SAMPLE.match(entry["where"])
        if not match:
            continue
        samples = by_corner.setdefault(match.group(1), {})
        sample = int(match.group(2))
        if sample in samples:
            raise SummaryError(f"{row}: sample {sample} twice at {match.group(1)}")
        samples[sample] = entry["value"]
    if not by_corner:
        raise SummaryError(f"{row}: no mismatch samples")

    summaries = []
    for corner, samples in by_corner.items():
        if len(samples) < 2:
            raise SummaryError(f"{row}: one sample at {corner}, no spread")
        numbers = sorted(samples)
        values = [samples[n] for n in numbers]
        lowest = min(numbers, key=lambda n: samples[n])
        highest = max(numbers, key=lambda n: samples[n])
        worst_sample = WORST[worst](numbers, key=lambda n: samples[n])
        summaries.append({
            "corner": corner,
            "count": len(values),
            "mean": statistics.fmean(values),
            "sigma": statistics.stdev(values),
            "lowest": samples[lowest], "lowest_sample": lowest,
            "highest": samples[highest], "highest_sample": highest,
            "spread": samples[highest] - samples[lowest],
            "worst": samples[worst_sample], "worst_sample": worst_sample,
        })
    return summaries


def sample_table(entries, rows):
    """Markdown table of sample_summary for each (row, worst) in rows."""
    table = ["| Row | Corner | Samples | Mean | Sigma | Lowest (sample) | Highest (sample) | Spread | Worst (sample) |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row, worst in rows:
        for s in sample_summary(entries, row, worst):
            table.append(
                f"| {row} | {s['corner']} | {s['count']} | {_number(s['mean'])} | {_number(s['sigma'])} | "
                f"{_number(s['lowest'])} ({s['lowest_sample']}) | {_number(s['highest'])} ({s['highest_sample']}) | "
                f"{_number(s['spread'])} | {_number(s['worst'])} ({s['worst_sample']}) |")
    return "\n".join(table) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m moolark.summary",
                                     description="Tables of signoff's spec/values.csv files.")
    commands = parser.add_subparsers(dest="command", required=True)
    corners = commands.add_parser("corners", help="one column for each corner")
    corners.add_argument("--corners", required=True, help="corner names, with commas between them")
    corners.add_argument("values", nargs="+")
    samples = commands.add_parser("samples", help="mean, sigma, spread and worst of mismatch samples")
    samples.add_argument("--row", action="append", required=True, metavar="ROW=high|low|magnitude",
                         help="a row to summarise, and which end of it is worst")
    samples.add_argument("values", nargs="+")
    options = parser.parse_args(argv)

    try:
        entries = [entry for path in options.values for entry in read_values(path)]
        if options.command == "corners":
            names = [name for name in options.corners.split(",") if name]
            sys.stdout.write(corner_table(entries, names))
        else:
            rows = []
            for item in options.row:
                row, _, worst = item.partition("=")
                rows.append((row, worst))
            sys.stdout.write(sample_table(entries, rows))
    except SummaryError as err:
        sys.stderr.write(f"moolark.summary: {err}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
