"""Datasheet figures taken across the runs of one signoff sim bench."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg])?$", re.IGNORECASE)
FIGURE_LINE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


class SheetError(ValueError):
    pass


def spice_number(text):
    """A SPICE number such as 0.5p or 2e-12 as a float."""
    match = NUMBER.match(text.strip())
    if not match:
        raise SheetError(f"'{text}' is not a number")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIXES[match.group(2).lower()]
    return value


def read_figures(folder):
    """The `name = value` figures of one run, from run.log and then post.log."""
    figures = {}
    logs = [folder / name for name in ("run.log", "post.log") if (folder / name).is_file()]
    if not logs:
        raise SheetError(f"{folder}: no run.log")
    for log in logs:
        for line in log.read_text(errors="replace").splitlines():
            match = FIGURE_LINE.match(line.strip())
            if not match:
                continue
            name, text = match.groups()
            try:
                value = float(text)
            except ValueError:
                raise SheetError(f"{log}: {name} = '{text}' is not a number") from None
            if not math.isfinite(value):
                raise SheetError(f"{log}: {name} = '{text}' is not finite")
            figures[name] = value
    return figures


def figure_against(runs, figure, parameter):
    """For each corner, (parameter value, figure) of every run folder named CORNER_PARAMETER_VALUE."""
    runs = Path(runs)
    if not runs.is_dir():
        raise SheetError(f"{runs}: no such folder")
    marker = f"_{parameter}_"
    points = {}
    for folder in sorted(runs.iterdir()):
        if not folder.is_dir() or marker not in folder.name:
            continue
        corner, _, text = folder.name.rpartition(marker)
        figures = read_figures(folder)
        if figure not in figures:
            raise SheetError(f"{folder}: no {figure}")
        points.setdefault(corner, []).append((spice_number(text), figures[figure]))
    if not points:
        raise SheetError(f"{runs}: no run folder with {parameter}")
    return {corner: sorted(pairs) for corner, pairs in points.items()}


def slope(x, y):
    """Least-squares slope of y against x."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise SheetError("x and y differ in length")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise SheetError("a value is not finite")
    if np.unique(x).size < 2:
        raise SheetError("a slope needs two different x values")
    centred = x - x.mean()
    return float(np.sum(centred * (y - y.mean())) / np.sum(centred ** 2))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m moolark.sheet",
                                     description="slope of a figure against a swept parameter, for each corner")
    parser.add_argument("runs", help="a bench's run folders, such as build/sim_noise/spec/noise")
    parser.add_argument("--figure", required=True, help="printed figure, such as enc_e")
    parser.add_argument("--param", required=True, help="swept parameter, such as cdet")
    parser.add_argument("--unit", default="1", help="parameter unit of the slope, such as 1p for per pF")
    options = parser.parse_args(argv)

    try:
        unit = spice_number(options.unit)
        points = figure_against(options.runs, options.figure, options.param)
        for corner, pairs in points.items():
            x, y = zip(*pairs)
            value = slope(np.array(x) / unit, y)
            values = ", ".join(f"{p / unit:g}: {f:.6g}" for p, f in pairs)
            print(f"{corner}: {options.figure}_slope = {value:.6g} per {options.unit} {options.param} ({values})")
    except SheetError as err:
        sys.stderr.write(f"moolark.sheet: {err}\n")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
