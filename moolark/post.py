"""Bench figures from the files that a deck wrote into $SIGNOFF_DIR."""

import os
import sys
from pathlib import Path

from moolark import measure

USAGE = """\
usage: python3 -m moolark.post noise|pulse|linearity|leakage|pileup [--share NAME=INSTANCE,...]... [--rest NAME]

Reads the files below from $SIGNOFF_DIR and prints `name = value` lines:
  noise      enc_e and gain_mv_per_fc   from noise.txt, pulse.txt and
             pulse_info.txt
             NAME_share_pct for each --share: the share of the output noise
             power from those instances and all inside them, read from
             noise_devices.txt (for example --share bias=xa.xbias)
             NAME_share_pct for --rest: the share of every device outside
             all the --share instances
  pulse      tpeak_ns and peak_mv   from pulse.txt and pulse_info.txt, and
             tpeak_2p_ns and peak_2p_mv from pulse_2p.txt, the same charge
             into a 2 pF sensor
  linearity  inl_pct    from peaks.txt, full scale 10 fC
  leakage    leakage_limit_na   from leakage.txt: the leakage at which the
             reading first leaves 1% of its value at 100 pA, interpolated
             between the two sweep points around it
  pileup     pileup_rate_khz    from pileup.txt: the hit rate at which the
             reading first leaves 1% of its value for a lone hit (rate 0)

The deck writes them with ngspice wrdata, without `set wr_vecnames`:
  noise.txt       setplot noise1
                  wrdata noise.txt onoise_spectrum
                  (frequency in Hz, output noise in V/sqrt(Hz))
  noise_devices.txt  print all > noise_devices.txt   in the integrated
                  noise plot of `noise ... 1`
  pulse.txt       wrdata pulse.txt v(out)      after the transient
                  (time in s, output in V)
  pulse_2p.txt    as pulse.txt, after the transient with the 2 pF sensor
  pulse_info.txt  setplot new
                  let charge = 2e-15
                  let t_start = 100n
                  wrdata pulse_info.txt charge t_start
                  (injected charge in C, injection start in s)
  peaks.txt       setplot new
                  let charge = vector(20)*0.5e-15 + 0.5e-15
                  let peak = ...               (one amplitude in V per charge)
                  wrdata peaks.txt peak
                  (the first vector made in a new plot is its scale, so the
                  rows are charge in C and peak in V)
  leakage.txt     setplot new
                  let leakage = ...            (sensor leakage in A, rising)
                  let reading = ...            (2 fC amplitude in V)
                  wrdata leakage.txt reading
  pileup.txt      setplot new
                  let rate = ...               (hit rate in Hz, rising from 0)
                  let reading = ...            (2 fC amplitude in V)
                  wrdata pileup.txt reading
"""

FULL_SCALE_CHARGE = 10e-15
REFERENCE_LEAKAGE = 100e-12
LEAKAGE_TOLERANCE = 0.01
PILEUP_TOLERANCE = 0.01


def _pulse(folder):
    time, out = measure.read_trace(folder / "pulse.txt")
    charge, t_start = measure.read_scalars(folder / "pulse_info.txt", 2)
    return time, out, charge, t_start


def noise(folder, shares, rest=None):
    freq, density = measure.read_trace(folder / "noise.txt")
    time, out, charge, t_start = _pulse(folder)
    figures = {"enc_e": measure.enc_electrons(freq, density, charge, time, out, t_start),
               "gain_mv_per_fc": measure.gain_mv_per_fc(time, out, charge, t_start)}
    if shares or rest:
        total, devices = measure.read_noise_listing(folder / "noise_devices.txt")
        for name, instances in shares.items():
            figures[f"{name}_share_pct"] = measure.noise_share_percent(total, devices, instances)
        if rest:
            listed = [prefix for instances in shares.values() for prefix in instances]
            figures[f"{rest}_share_pct"] = measure.noise_rest_percent(total, devices, listed)
    return figures


def pulse(folder, shares, rest=None):
    time, out, _, t_start = _pulse(folder)
    figures = {}
    for suffix, trace in (("", (time, out)), ("_2p", measure.read_trace(folder / "pulse_2p.txt"))):
        t_peak, value = measure.pulse_extremum(*trace, t_start)
        figures[f"tpeak{suffix}_ns"] = (t_peak - t_start) * 1e9
        figures[f"peak{suffix}_mv"] = abs(value) * 1e3
    return figures


def linearity(folder, shares, rest=None):
    charges, peaks = measure.read_trace(folder / "peaks.txt")
    return {"inl_pct": measure.inl_percent(charges, peaks, FULL_SCALE_CHARGE)}


def leakage(folder, shares, rest=None):
    leakages, readings = measure.read_trace(folder / "leakage.txt")
    limit = measure.sweep_limit(leakages, readings, REFERENCE_LEAKAGE, LEAKAGE_TOLERANCE)
    return {"leakage_limit_na": limit * 1e9}


def pileup(folder, shares, rest=None):
    rates, readings = measure.read_trace(folder / "pileup.txt")
    limit = measure.sweep_limit(rates, readings, 0, PILEUP_TOLERANCE)
    return {"pileup_rate_khz": limit * 1e-3}


KINDS = {"noise": noise, "pulse": pulse, "linearity": linearity, "leakage": leakage, "pileup": pileup}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv in (["-h"], ["--help"]):
        sys.stdout.write(USAGE)
        return 0
    if not argv or argv[0] not in KINDS:
        sys.stderr.write(USAGE)
        return 2
    kind, options = argv[0], argv[1:]
    shares = {}
    rest = None
    while options:
        if len(options) < 2 or kind != "noise":
            sys.stderr.write(USAGE)
            return 2
        option, value = options[:2]
        options = options[2:]
        if option == "--share" and "=" in value:
            name, _, instances = value.partition("=")
            if not name or not instances or name in shares or "" in instances.split(","):
                sys.stderr.write(USAGE)
                return 2
            shares[name] = instances.split(",")
        elif option == "--rest" and value and rest is None:
            rest = value
        else:
            sys.stderr.write(USAGE)
            return 2
    if rest in shares:
        sys.stderr.write(USAGE)
        return 2

    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        sys.stderr.write("moolark.post: SIGNOFF_DIR is not set\n")
        return 2
    folder = Path(folder)
    if not folder.is_dir():
        sys.stderr.write(f"moolark.post: {folder} is not a folder\n")
        return 2

    try:
        figures = KINDS[kind](folder, shares, rest)
    except measure.MeasureError as err:
        sys.stderr.write(f"moolark.post {kind}: {err}\n")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
