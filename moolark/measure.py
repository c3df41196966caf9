"""Pulse, noise and linearity figures from simulated waveforms."""

import math
from pathlib import Path

import numpy as np

ELECTRON_CHARGE = 1.602176634e-19


class MeasureError(ValueError):
    pass


# wrdata files

def _read_text(path):
    """The text of path; a file that is missing or cannot be read is a MeasureError."""
    try:
        return path.read_text()
    except FileNotFoundError:
        raise MeasureError(f"{path}: no such file") from None
    except OSError as err:
        raise MeasureError(f"{path}: cannot read ({err.strerror})") from None


def read_wrdata(path, vectors=1):
    """Scale and values of an ngspice wrdata file holding `vectors` vectors.

    wrdata writes each row as x1 y1 x2 y2 ..., so every row must have
    2 * vectors numeric fields and the scale columns must agree.
    """
    path = Path(path)
    text = _read_text(path)

    width = 2 * vectors
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} fields, expected {width}")
        row = []
        for field in fields:
            try:
                value = float(field)
            except ValueError:
                raise MeasureError(f"{path}:{number}: '{field}' is not a number") from None
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: '{field}' is not finite")
            row.append(value)
        rows.append(row)
    if not rows:
        raise MeasureError(f"{path}: empty file")

    table = np.array(rows)
    scale = table[:, 0]
    for k in range(1, vectors):
        if not np.array_equal(table[:, 2 * k], scale):
            raise MeasureError(f"{path}: the scale of vector {k + 1} differs from the first")
    return scale, [table[:, 2 * k + 1] for k in range(vectors)]


def read_trace(path):
    """Scale and values of a file with one vector."""
    scale, (values,) = read_wrdata(path, 1)
    return scale, values


def read_scalars(path, count):
    """Values of `count` one-element vectors written together by wrdata.

    ngspice repeats a one-element vector along a longer scale, so any
    further rows must repeat the first.
    """
    _, columns = read_wrdata(path, count)
    values = [column[0] for column in columns]
    for k, column in enumerate(columns):
        if np.any(column != column[0]):
            raise MeasureError(f"{path}: vector {k + 1} is not a single value")
    return values


# pulses

def _pair(x, y, least, differ, short, not_finite):
    """x and y as float arrays of one dimension and equal length, at least `least` long and finite throughout."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float)
    if x.ndim != 1 or x.shape != y.shape:
        raise MeasureError(differ)
    if x.size < least:
        raise MeasureError(short)
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise MeasureError(not_finite)
    return x, y


def _trace(time, out):
    time, out = _pair(time, out, 3, "time and waveform differ in length", "a waveform needs at least three samples",
                      "waveform holds a value that is not finite")
    step = np.diff(time)
    if np.any(step < 0):
        raise MeasureError("time goes backwards")

    # ngspice can write a breakpoint twice; keep the later sample
    keep = np.append(step > 0, True)
    return time[keep], out[keep]


def _vertex(t, y):
    """Time and value of the parabola through three samples."""
    h0, h2 = t[0] - t[1], t[2] - t[1]
    d0, d2 = y[0] - y[1], y[2] - y[1]
    curve = (d2 / h2 - d0 / h0) / (h2 - h0)
    slope = d0 / h0 - curve * h0
    if curve == 0:
        return t[1], y[1]
    h = min(max(-slope / (2 * curve), h0), h2)
    return t[1] + h, y[1] + slope * h + curve * h * h


def pulse_extremum(time, out, t_start):
    """Time of the pulse extremum and its deviation from the baseline.

    The baseline is the last sample at or before t_start. The extremum is
    the largest deviation after t_start, of either sign, refined by a
    parabola through it and its two neighbours.
    """
    time, out = _trace(time, out)
    if not time[0] <= t_start < time[-1]:
        raise MeasureError(f"start {t_start:g} s lies outside the waveform")

    before = np.searchsorted(time, t_start, side="right") - 1
    baseline = out[before]
    deviation = out - baseline
    k = before + 1 + int(np.argmax(np.abs(deviation[before + 1:])))
    if k == time.size - 1:
        raise MeasureError("the pulse has not peaked by the end of the waveform")

    t_peak, value = _vertex(time[k - 1:k + 2], deviation[k - 1:k + 2])
    return t_peak, value


def peaking_time(time, out, t_start):
    """Time from t_start to the pulse extremum."""
    t_peak, _ = pulse_extremum(time, out, t_start)
    return t_peak - t_start


def peak_amplitude(time, out, t_start):
    """Magnitude of the pulse extremum from the baseline before t_start."""
    _, value = pulse_extremum(time, out, t_start)
    return abs(value)


def gain_mv_per_fc(time, out, charge, t_start):
    """Peak amplitude per unit charge, in mV/fC."""
    if not math.isfinite(charge) or charge == 0:
        raise MeasureError(f"charge {charge!r} is not usable")
    return peak_amplitude(time, out, t_start) / abs(charge) * 1e-12


# noise

def rms_noise(freq, density):
    """Root of the trapezoid integral of the density squared over freq."""
    freq, density = _pair(freq, density, 2, "frequency and noise density differ in length",
                          "a noise spectrum needs at least two points", "noise spectrum holds a value that is not finite")
    if np.any(np.diff(freq) <= 0):
        raise MeasureError("frequency does not rise")
    if np.any(density < 0):
        raise MeasureError("negative noise density")

    power = density ** 2
    return math.sqrt(float(np.sum(np.diff(freq) * (power[1:] + power[:-1]) / 2)))


def enc_electrons(freq, out_noise_density, charge, pulse_time, pulse_out, t_start=None):
    """Equivalent noise charge in electrons rms.

    The output noise density (V/sqrt(Hz)) is integrated over freq, and the
    rms output noise is divided by the peak output per coulomb of a pulse
    made by `charge`. Without t_start the first sample is the baseline.
    """
    if not math.isfinite(charge) or charge == 0:
        raise MeasureError(f"charge {charge!r} is not usable")
    rms = rms_noise(freq, out_noise_density)
    if t_start is None:
        t_start = float(np.asarray(pulse_time, dtype=float)[0])
    peak = peak_amplitude(pulse_time, pulse_out, t_start)
    if peak == 0:
        raise MeasureError("the pulse has no amplitude")
    return rms / (peak / abs(charge)) / ELECTRON_CHARGE


# linearity

def inl_percent(charges, peaks, full_scale_charge=10e-15):
    """Largest deviation from the least-squares line, in % of the fitted full scale."""
    charges = np.asarray(charges, dtype=float)
    peaks = np.asarray(peaks, dtype=float)
    if charges.ndim != 1 or charges.shape != peaks.shape:
        raise MeasureError("charges and peaks differ in length")
    if charges.size < 3:
        raise MeasureError("a linearity fit needs at least three points")
    if not (np.all(np.isfinite(charges)) and np.all(np.isfinite(peaks))):
        raise MeasureError("linearity data holds a value that is not finite")
    if np.unique(charges).size < 2:
        raise MeasureError("all charges are equal")
    if full_scale_charge == 0 or not charges.min() <= full_scale_charge <= charges.max():
        raise MeasureError(f"full scale {full_scale_charge:g} lies outside the charges "
                           f"{charges.min():g} to {charges.max():g}")

    # fit in units of full scale, because charges near 1e-15 C fall below lstsq's rank cut
    x = charges / full_scale_charge
    design = np.column_stack([x, np.ones_like(x)])
    (slope, offset), *_ = np.linalg.lstsq(design, peaks, rcond=None)
    full_scale = slope + offset
    if full_scale == 0:
        raise MeasureError("the fitted full-scale amplitude is zero")
    worst = np.max(np.abs(peaks - (slope * x + offset)))
    return 100 * worst / abs(full_scale)


# sweep limits (leakage, hit rate)

def sweep_limit(swept, readings, reference, tolerance=0.01):
    """Swept value at which the reading first moves more than `tolerance` from its value at `reference`.

    The sweep must rise and include the reference point. The crossing is
    interpolated linearly between the last point within tolerance and the
    first outside it; a sweep that never leaves the tolerance has no limit.
    """
    swept, readings = _pair(swept, readings, 2, "sweep and readings differ in length",
                            "a sweep needs at least two points", "sweep holds a value that is not finite")
    if np.any(np.diff(swept) <= 0):
        raise MeasureError("the swept value does not rise")
    matches = np.flatnonzero(np.isclose(swept, reference, rtol=1e-6, atol=0))
    if matches.size == 0:
        raise MeasureError(f"no sweep point at the reference {reference:g}")
    first = int(matches[0])
    if readings[first] == 0:
        raise MeasureError("the reading at the reference is zero")

    error = np.abs(readings / readings[first] - 1)
    outside = np.flatnonzero(error[first + 1:] > tolerance)
    if outside.size == 0:
        raise MeasureError(f"every reading up to {swept[-1]:g} lies within {100 * tolerance:g}%")
    k = first + 1 + int(outside[0])
    fraction = (tolerance - error[k - 1]) / (error[k] - error[k - 1])
    return float(swept[k - 1] + fraction * (swept[k] - swept[k - 1]))


# per-device noise listing

def read_noise_listing(path):
    """Integrated output noise (V rms) of each device from ngspice's noise summary.

    The file is what `print all > FILE` writes in the integrated-noise plot of
    `noise ... pts_per_summary`. A line such as
    `onoise_total_n.xa.xcsa.xmn.nsg13_lv_nmos = 2.3e-04` is a device total; lines
    that extend a total's name (`..._flicker`, `..._idid`) are its parts and are
    dropped. Devices inside subcircuits are keyed by their instance path
    (`xa.xcsa.xmn`), others by their own name.
    """
    path = Path(path)
    text = _read_text(path)

    entries = {}
    total = None
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip():
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals:
            raise MeasureError(f"{path}:{number}: no '=' in '{line.strip()}'")
        if name == "onoise_total":
            total = _listing_value(path, number, value)
        elif name.startswith("onoise_total_"):
            entries[name[len("onoise_total_"):]] = _listing_value(path, number, value)
    if total is None:
        raise MeasureError(f"{path}: no onoise_total line")

    devices = {}
    for name, value in entries.items():
        if any(name != other and name.startswith(other + "_") for other in entries):
            continue
        parts = name.split(".")
        if len(parts) >= 3 and len(parts[0]) == 1:
            instance = ".".join(parts[1:-1])
        else:
            instance = name
        devices[instance] = value
    if not devices:
        raise MeasureError(f"{path}: no device totals")
    return total, devices


def _listing_value(path, number, text):
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"{path}:{number}: '{text.strip()}' is not a number") from None
    if not math.isfinite(value) or value < 0:
        raise MeasureError(f"{path}:{number}: '{text.strip()}' is not a noise value")
    return value


def _under(name, prefix):
    return name == prefix or name.startswith(prefix + ".") or name.startswith(prefix + "[")


def _power_percent(total, values):
    if total <= 0:
        raise MeasureError("total output noise is not positive")
    return 100.0 * sum(value ** 2 for value in values) / total ** 2


def noise_share_percent(total, devices, prefixes):
    """Share of the output noise power from the named instances and everything inside them."""
    chosen = [value for name, value in devices.items() if any(_under(name, p) for p in prefixes)]
    if not chosen:
        raise MeasureError(f"no device under {', '.join(prefixes)}")
    return _power_percent(total, chosen)


def noise_rest_percent(total, devices, prefixes):
    """Share of the output noise power from every device outside the named instances."""
    rest = [value for name, value in devices.items() if not any(_under(name, p) for p in prefixes)]
    return _power_percent(total, rest)
