import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from moolark import measure  # noqa: E402
from moolark.measure import MeasureError  # noqa: E402

BOLTZMANN = 1.380649e-23
LEAKAGE = 100e-12


def crrc(time, t_start, tau, amplitude, baseline=0.0):
    """CR-RC step response that peaks at t_start + tau with the given amplitude."""
    x = np.clip((time - t_start) / tau, 0, None)
    return baseline + amplitude * x * np.exp(1 - x)


def write_wrdata(path, scale, *vectors):
    with open(path, "w") as file:
        for k, x in enumerate(scale):
            file.write("".join(f" {x:.8e}  {v[k]:.8e} " for v in vectors) + "\n")


def run_post(kind, folder):
    env = dict(os.environ)
    env.pop("SIGNOFF_DIR", None)
    if folder is not None:
        env["SIGNOFF_DIR"] = str(folder)
    result = subprocess.run([sys.executable, "-m", "moolark.post", kind], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


# peaking time and amplitude

@pytest.mark.parametrize("amplitude", [-0.2, 0.05])
def test_crrc_peak_between_samples(amplitude):
    time = np.arange(0, 1.5e-6, 7e-9)
    out = crrc(time, 101.3e-9, 175e-9, amplitude, baseline=0.6)
    assert measure.peaking_time(time, out, 101.3e-9) == pytest.approx(175e-9, abs=0.5e-9)
    assert measure.peak_amplitude(time, out, 101.3e-9) == pytest.approx(abs(amplitude), rel=1e-3)


def test_parabola_vertex_is_exact():
    time = np.arange(0, 13.0)
    out = 5 - 0.3 * (time - 7.3) ** 2
    out[time <= 2] = out[2]
    t_peak, value = measure.pulse_extremum(time, out, 2.0)
    assert t_peak == pytest.approx(7.3, abs=1e-9)
    assert value == pytest.approx(5 - out[2], abs=1e-9)


@pytest.mark.parametrize("first, second", [(-0.15, 0.10), (0.10, -0.15), (0.15, -0.10), (-0.10, 0.15)])
def test_bipolar_pulse_takes_larger_lobe(first, second):
    time = np.arange(0, 3e-6, 2e-9)
    out = crrc(time, 100e-9, 100e-9, first) + crrc(time, 1.5e-6, 100e-9, second)
    t_peak, value = measure.pulse_extremum(time, out, 100e-9)
    larger = first if abs(first) > abs(second) else second
    expected_time = 200e-9 if larger is first else 1.6e-6
    assert value == pytest.approx(larger, rel=2e-3)
    assert t_peak == pytest.approx(expected_time, abs=1e-9)


def test_baseline_is_taken_just_before_start():
    time = np.arange(0, 1e-6, 1e-9)
    out = crrc(time, 300e-9, 150e-9, -0.1, baseline=0.55)
    out[(time > 50e-9) & (time < 80e-9)] += 0.4
    out[time < 20e-9] = 0.0
    assert measure.peaking_time(time, out, 300e-9) == pytest.approx(150e-9, abs=0.2e-9)
    assert measure.peak_amplitude(time, out, 300e-9) == pytest.approx(0.1, rel=1e-4)


def test_repeated_breakpoint_is_accepted():
    time = np.arange(0, 1e-6, 2e-9)
    out = crrc(time, 100e-9, 150e-9, 0.1)
    time = np.insert(time, 50, time[50])
    out = np.insert(out, 50, out[50])
    assert measure.peaking_time(time, out, 100e-9) == pytest.approx(150e-9, abs=0.2e-9)


def test_pulse_still_rising_fails():
    time = np.arange(0, 250e-9, 1e-9)
    out = crrc(time, 100e-9, 175e-9, 0.1)
    with pytest.raises(MeasureError, match="not peaked"):
        measure.peaking_time(time, out, 100e-9)


@pytest.mark.parametrize("t_start", [-1e-9, 2e-6])
def test_start_outside_waveform_fails(t_start):
    time = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(MeasureError, match="outside"):
        measure.peaking_time(time, crrc(time, 0, 100e-9, 0.1), t_start)


def test_time_going_backwards_fails():
    time = np.array([0, 1, 3, 2, 4, 5.0])
    with pytest.raises(MeasureError, match="backwards"):
        measure.peaking_time(time, np.array([0, 0, 1, 2, 1, 0.0]), 0.5)


# equivalent noise charge

def test_enc_white_noise_in_known_band():
    density = 20e-9
    bandwidth = 10e6
    freq = np.concatenate([np.linspace(0, 1e6, 11), np.geomspace(1.2e6, bandwidth, 37)])
    time = np.arange(0, 2e-6, 2e-9)
    charge = 2e-15
    out = crrc(time, 100e-9, 175e-9, -0.04, baseline=0.6)
    expected = density * math.sqrt(bandwidth) / (0.04 / charge) / measure.ELECTRON_CHARGE
    enc = measure.enc_electrons(freq, np.full(freq.size, density), charge, time, out, 100e-9)
    assert enc == pytest.approx(expected, rel=1e-3)


def test_enc_first_order_lowpass():
    corner = 1e6
    freq = np.geomspace(1, 1e10, 901)
    density = 30e-9 / np.sqrt(1 + (freq / corner) ** 2)
    rms = 30e-9 * math.sqrt(corner * (math.atan(1e4) - math.atan(1e-6)))
    time = np.arange(0, 2e-6, 2e-9)
    out = crrc(time, 100e-9, 175e-9, 0.04)
    expected = rms / (0.04 / 2e-15) / measure.ELECTRON_CHARGE
    assert measure.enc_electrons(freq, density, 2e-15, time, out) == pytest.approx(expected, rel=2e-3)


def test_enc_rejects_bad_spectrum():
    time = np.arange(0, 2e-6, 2e-9)
    out = crrc(time, 100e-9, 175e-9, 0.04)
    with pytest.raises(MeasureError, match="does not rise"):
        measure.enc_electrons([1, 3, 2], [1e-8] * 3, 2e-15, time, out)
    with pytest.raises(MeasureError, match="negative"):
        measure.enc_electrons([1, 2, 3], [1e-8, -1e-8, 1e-8], 2e-15, time, out)
    with pytest.raises(MeasureError, match="charge"):
        measure.enc_electrons([1, 2, 3], [1e-8] * 3, 0.0, time, out)


# integral nonlinearity

# On q = 1..5 the least-squares line of q^2 is 6 q - 7 and that of q^3 is
# 30.4 q - 46.2, so these residuals are orthogonal to any straight line.
QUADRATIC_BOW = np.array([2.0, -1.0, -2.0, -1.0, 2.0])
CUBIC_BOW = np.array([16.8, -6.6, -18.0, -11.4, 19.2])
CHARGES = np.arange(1, 6) * 1e-15


def test_bows_are_orthogonal_to_a_line():
    for bow in (QUADRATIC_BOW, CUBIC_BOW):
        assert abs(bow.sum()) < 1e-12
        assert abs((bow * np.arange(1, 6)).sum()) < 1e-12


@pytest.mark.parametrize("sign", [1, -1])
def test_inl_quadratic_bow(sign):
    peaks = 10e-3 * np.arange(1, 6) + sign * 0.1e-3 * QUADRATIC_BOW
    assert measure.inl_percent(CHARGES, peaks, 5e-15) == pytest.approx(0.4, rel=1e-9)


@pytest.mark.parametrize("order", [slice(None), slice(None, None, -1)])
@pytest.mark.parametrize("sign", [1, -1])
def test_inl_picks_worst_point_in_either_order(order, sign):
    peaks = 10e-3 * np.arange(1, 6) + sign * 0.01e-3 * CUBIC_BOW
    inl = measure.inl_percent(CHARGES[order], peaks[order], 5e-15)
    assert inl == pytest.approx(100 * 0.192e-3 / 50e-3, rel=1e-9)


def test_inl_of_negative_going_peaks():
    peaks = -(10e-3 * np.arange(1, 6) + 0.1e-3 * QUADRATIC_BOW)
    assert measure.inl_percent(CHARGES, peaks, 5e-15) == pytest.approx(0.4, rel=1e-9)


def test_inl_default_full_scale_is_10_fc():
    charges = np.arange(1, 6) * 2e-15
    peaks = 20e-3 * np.arange(1, 6) + 0.1e-3 * QUADRATIC_BOW
    assert measure.inl_percent(charges, peaks) == pytest.approx(100 * 0.2e-3 / 100e-3, rel=1e-9)


def test_inl_rejects_bad_input():
    with pytest.raises(MeasureError, match="three"):
        measure.inl_percent([1e-15, 10e-15], [1, 2])
    with pytest.raises(MeasureError, match="outside"):
        measure.inl_percent(CHARGES, np.arange(1, 6.0), 10e-15)
    with pytest.raises(MeasureError, match="outside"):
        measure.inl_percent(np.arange(1, 6.0), np.arange(1, 6.0))
    with pytest.raises(MeasureError, match="equal"):
        measure.inl_percent([5e-15] * 3, [1, 2, 3])
    with pytest.raises(MeasureError, match="length"):
        measure.inl_percent(CHARGES, [1, 2, 3])


# wrdata readers

@pytest.mark.parametrize("name, message", [
    ("measure_empty.txt", "empty"),
    ("measure_text.txt", "not a number"),
    ("measure_ragged.txt", "3 fields"),
    ("measure_nan.txt", "not finite"),
    ("measure_absent.txt", "no such file"),
])
def test_reader_rejects_garbled_file(name, message):
    with pytest.raises(MeasureError, match=message):
        measure.read_trace(CASES / name)


def test_reader_rejects_disagreeing_scales():
    with pytest.raises(MeasureError, match="scale"):
        measure.read_scalars(CASES / "measure_scale_mismatch.txt", 2)


def test_reader_rejects_varying_scalar():
    with pytest.raises(MeasureError, match="single value"):
        measure.read_scalars(CASES / "measure_info_varies.txt", 2)


def test_reader_rejects_wrong_vector_count():
    with pytest.raises(MeasureError, match="expected 4"):
        measure.read_scalars(CASES / "measure_nan.txt", 2)


# command line

def write_pulse_files(folder, amplitude=-0.04, tau=175e-9):
    time = np.arange(0, 1.5e-6, 1e-9)
    write_wrdata(folder / "pulse.txt", time, crrc(time, 100e-9, tau, amplitude, baseline=0.6))
    write_wrdata(folder / "pulse_info.txt", [2e-15], [2e-15], [100e-9])
    # the 2 pF sensor: a later and smaller pulse, so that a swap of the two traces shows
    write_wrdata(folder / "pulse_2p.txt", time, crrc(time, 100e-9, 1.2 * tau, 0.8 * amplitude, baseline=0.6))


def test_cli_pulse(tmp_path):
    write_pulse_files(tmp_path)
    result, figures = run_post("pulse", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["tpeak_ns"] == pytest.approx(175, abs=0.2)
    assert figures["peak_mv"] == pytest.approx(40, rel=1e-3)
    assert figures["tpeak_2p_ns"] == pytest.approx(210, abs=0.2)
    assert figures["peak_2p_mv"] == pytest.approx(32, rel=1e-3)


def test_cli_pulse_needs_the_2p_trace(tmp_path):
    write_pulse_files(tmp_path)
    (tmp_path / "pulse_2p.txt").unlink()
    result, figures = run_post("pulse", tmp_path)
    assert result.returncode != 0
    assert "pulse_2p.txt" in result.stderr
    assert not figures


def test_cli_noise(tmp_path):
    write_pulse_files(tmp_path)
    freq = np.linspace(0, 4e6, 41)
    write_wrdata(tmp_path / "noise.txt", freq, np.full(freq.size, 50e-9))
    result, figures = run_post("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    expected = 50e-9 * 2e3 / (0.04 / 2e-15) / measure.ELECTRON_CHARGE
    assert figures["enc_e"] == pytest.approx(expected, rel=1e-3)
    assert figures["gain_mv_per_fc"] == pytest.approx(20, rel=1e-3)


def test_cli_linearity(tmp_path):
    charges = np.arange(1, 6) * 2e-15
    write_wrdata(tmp_path / "peaks.txt", charges, 20e-3 * np.arange(1, 6) + 0.1e-3 * QUADRATIC_BOW)
    result, figures = run_post("linearity", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["inl_pct"] == pytest.approx(0.2, rel=1e-6)


@pytest.mark.parametrize("kind, missing", [("noise", "noise.txt"), ("pulse", "pulse_info.txt"),
                                           ("linearity", "peaks.txt")])
def test_cli_missing_file_fails(tmp_path, kind, missing):
    write_pulse_files(tmp_path)
    (tmp_path / "pulse_info.txt").unlink()
    result, figures = run_post(kind, tmp_path)
    assert result.returncode != 0
    assert missing in result.stderr
    assert not figures


def test_cli_garbled_info_fails(tmp_path):
    write_pulse_files(tmp_path)
    shutil.copy(CASES / "measure_ragged.txt", tmp_path / "pulse_info.txt")
    result, figures = run_post("pulse", tmp_path)
    assert result.returncode != 0
    assert "pulse_info.txt" in result.stderr
    assert not figures


def test_cli_needs_folder_and_kind(tmp_path):
    result, _ = run_post("pulse", None)
    assert result.returncode != 0 and "SIGNOFF_DIR" in result.stderr
    result, _ = run_post("spectrum", tmp_path)
    assert result.returncode != 0 and "usage" in result.stderr


# real ngspice output

def test_formats_written_by_ngspice(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    shutil.copy(CASES / "measure_wrdata.sp", tmp_path)
    env = dict(os.environ, HOME=str(tmp_path))
    run = subprocess.run([ngspice, "-b", "measure_wrdata.sp"], cwd=tmp_path, env=env,
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr

    # 2.002 fC on 1 pF through two equal RC poles peaks at Q/(C e), 100 ns after the
    # middle of the 1 ns injection; the two 100 kOhm resistors give kT/(2 C1) + kT/C2
    result, figures = run_post("pulse", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["tpeak_ns"] == pytest.approx(100.5, abs=0.3)
    assert figures["peak_mv"] == pytest.approx(2.002 / math.e, rel=3e-3)
    assert figures["tpeak_2p_ns"] == pytest.approx(200 * math.log(2) + 0.5, abs=0.3)
    assert figures["peak_2p_mv"] == pytest.approx(2.002 / 4, rel=3e-3)

    result, figures = run_post("noise", tmp_path)
    assert result.returncode == 0, result.stderr
    kt = BOLTZMANN * 300.15
    rms = math.sqrt(1.5 * kt / 1e-12)
    expected = rms / (2.002e-3 / math.e / 2.002e-15) / measure.ELECTRON_CHARGE
    assert figures["enc_e"] == pytest.approx(expected, rel=1e-2)
    assert figures["gain_mv_per_fc"] == pytest.approx(1 / math.e, rel=3e-3)

    # 20 charges 0.5 fC apart with 1e-4 V/fC^2 of bow: the ends sit 57 h^2 = 14.25 fC^2
    # off the line, and the line meets 10 fC at 0.2 V plus 33.25 h^2 = 8.3125 fC^2 of bow
    result, figures = run_post("linearity", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["inl_pct"] == pytest.approx(100 * 14.25e-4 / (0.2 + 8.3125e-4), rel=1e-4)

    result, figures = run_post("leakage", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["leakage_limit_na"] == pytest.approx(LEAKAGE_CROSSING_NA, rel=1e-6)


# leakage tolerance

# 0.3125% off at 0.2 nA and 1.5625% at 0.5 nA, so the reading leaves 1% at 0.2 + 0.55 * 0.3 nA
LEAKAGE_SWEEP = np.array([0.1, 0.2, 0.5, 1, 2]) * 1e-9
LEAKAGE_READINGS = np.array([32, 31.9, 31.5, 20, 5]) * 1e-3
LEAKAGE_CROSSING_NA = 0.365


@pytest.mark.parametrize("sign", [1, -1])
def test_leakage_limit_interpolates(sign):
    readings = 32e-3 + sign * (LEAKAGE_READINGS - 32e-3)
    limit = measure.sweep_limit(LEAKAGE_SWEEP, readings, 100e-12)
    assert limit * 1e9 == pytest.approx(LEAKAGE_CROSSING_NA, rel=1e-9)


def test_leakage_limit_takes_the_first_exit():
    # out at 0.5 nA and back in at 1 nA: the limit stays below 0.5 nA
    readings = np.array([32, 31.9, 31.5, 31.9, 5]) * 1e-3
    assert measure.sweep_limit(LEAKAGE_SWEEP, readings, 100e-12) * 1e9 == pytest.approx(0.365)
    readings = np.array([32, 31.9, 31.9, 31.5, 5]) * 1e-3
    assert measure.sweep_limit(LEAKAGE_SWEEP, readings, 100e-12) * 1e9 == pytest.approx(0.5 + 0.55 * 0.5)


def test_leakage_limit_is_relative_to_the_reference():
    # points below the reference do not count, and the reference need not be first
    leakages = np.array([0.05, 0.1, 0.2, 0.5]) * 1e-9
    readings = np.array([10, 32, 31.9, 31.5]) * 1e-3
    assert measure.sweep_limit(leakages, readings, 100e-12) * 1e9 == pytest.approx(0.365)


@pytest.mark.parametrize("leakages, readings, message", [
    ([0.1e-9, 0.2e-9, 0.5e-9], [32e-3, 31.9e-3, 31.8e-3], "within"),
    ([0.2e-9, 0.5e-9, 1e-9], [32e-3, 31e-3, 20e-3], "reference"),
    ([0.1e-9, 0.5e-9, 0.2e-9], [32e-3, 20e-3, 31e-3], "rise"),
    ([0.1e-9, 0.2e-9, 0.5e-9], [0, 1e-3, 2e-3], "zero"),
    ([0.1e-9, 0.2e-9], [32e-3, math.nan], "finite"),
    ([0.1e-9], [32e-3], "two points"),
])
def test_leakage_limit_rejects_bad_sweeps(leakages, readings, message):
    with pytest.raises(MeasureError, match=message):
        measure.sweep_limit(leakages, readings, 100e-12)


def test_cli_leakage(tmp_path):
    write_wrdata(tmp_path / "leakage.txt", LEAKAGE_SWEEP, LEAKAGE_READINGS)
    result, figures = run_post("leakage", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["leakage_limit_na"] == pytest.approx(LEAKAGE_CROSSING_NA, rel=1e-6)


@pytest.mark.parametrize("case", [None, "measure_ragged.txt", "measure_nan.txt"])
def test_cli_leakage_bad_file_fails(tmp_path, case):
    if case:
        shutil.copy(CASES / case, tmp_path / "leakage.txt")
    result, figures = run_post("leakage", tmp_path)
    assert result.returncode != 0
    assert "leakage.txt" in result.stderr
    assert not figures


# pile-up against hit rate

# a lone hit reads 30 mV; 0.5% low at 20 kHz and 3% at 100 kHz, so the 1% crossing is at 20 + 0.2 * 80 kHz
PILEUP_RATES = np.array([0, 20e3, 100e3, 500e3])
PILEUP_READINGS = np.array([30, 29.85, 29.1, 20]) * 1e-3


@pytest.mark.parametrize("sign", [1, -1])
def test_cli_pileup(tmp_path, sign):
    write_wrdata(tmp_path / "pileup.txt", PILEUP_RATES, 30e-3 + sign * (PILEUP_READINGS - 30e-3))
    result, figures = run_post("pileup", tmp_path)
    assert result.returncode == 0, result.stderr
    assert figures["pileup_rate_khz"] == pytest.approx(36, rel=1e-6)


def test_cli_pileup_needs_a_lone_hit(tmp_path):
    write_wrdata(tmp_path / "pileup.txt", PILEUP_RATES[1:], PILEUP_READINGS[1:])
    result, figures = run_post("pileup", tmp_path)
    assert result.returncode == 1
    assert "reference" in result.stderr
    assert not figures


@pytest.mark.parametrize("case", [None, "measure_ragged.txt", "measure_nan.txt"])
def test_cli_pileup_bad_file_fails(tmp_path, case):
    if case:
        shutil.copy(CASES / case, tmp_path / "pileup.txt")
    result, figures = run_post("pileup", tmp_path)
    assert result.returncode != 0
    assert "pileup.txt" in result.stderr
    assert not figures


# per-device noise listing

def test_noise_listing_keeps_device_totals():
    total, devices = measure.read_noise_listing(CASES / "measure_noise_listing.txt")
    assert total == pytest.approx(5e-4)
    assert devices["xa.xcsa.xmn"] == pytest.approx(3e-4)
    assert devices["xa.xshaper.xr1"] == pytest.approx(1.4142135624e-4)
    assert "rc0" in devices
    # the parts of a device (flicker, idid, body) are not devices of their own
    assert len(devices) == 7


def test_noise_share_is_a_power_share():
    total, devices = measure.read_noise_listing(CASES / "measure_noise_listing.txt")
    # 3e-4 of 5e-4 V rms is 36% of the power, not 60%
    assert measure.noise_share_percent(total, devices, ["xa.xcsa.xmn"]) == pytest.approx(36.0)
    # an array and a whole subcircuit, and xmn does not take in xmnc
    assert measure.noise_share_percent(total, devices, ["xa.xcsa.xmtop"]) == pytest.approx(32.0)
    assert measure.noise_share_percent(total, devices, ["xa.xbias"]) == pytest.approx(4.0)
    assert measure.noise_share_percent(total, devices, ["xa.xbias", "xa.xcsa.xmnc"]) == pytest.approx(8.0)


def test_noise_rest_is_what_no_share_names():
    total, devices = measure.read_noise_listing(CASES / "measure_noise_listing.txt")
    # left: xmnc 4%, the bias mirror 4% and xr1 8%; rc0 is silent
    assert measure.noise_rest_percent(total, devices, ["xa.xcsa.xmn", "xa.xcsa.xmtop"]) == pytest.approx(16.0)
    assert measure.noise_rest_percent(total, devices, []) == pytest.approx(84.0)
    assert measure.noise_rest_percent(total, devices, ["xa"]) == pytest.approx(0.0)


def test_post_noise_rest(tmp_path):
    write_pulse_files(tmp_path)
    freq = np.linspace(0, 4e6, 41)
    write_wrdata(tmp_path / "noise.txt", freq, np.full(freq.size, 50e-9))
    shutil.copy(CASES / "measure_noise_listing.txt", tmp_path / "noise_devices.txt")
    result, _ = run_post_args(["noise", "--share", "input=xa.xcsa.xmn", "--share", "top=xa.xcsa.xmtop",
                               "--rest", "other"], tmp_path)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["input_share_pct"]) == pytest.approx(36.0)
    assert float(figures["top_share_pct"]) == pytest.approx(32.0)
    assert float(figures["other_share_pct"]) == pytest.approx(16.0)


@pytest.mark.parametrize("arguments", [
    ["--rest", "other", "--rest", "again"],
    ["--share", "other=xa.xbias", "--rest", "other"],
    ["--share", "bias=xa.xbias", "--share", "bias=xa.xcsa"],
    ["--share", "bias=xa.xbias,"],
    ["--rest"],
])
def test_post_noise_rejects_bad_share_options(tmp_path, arguments):
    result, _ = run_post_args(["noise", *arguments], tmp_path)
    assert result.returncode == 2
    assert "usage" in result.stderr


def test_noise_share_of_nothing_fails():
    total, devices = measure.read_noise_listing(CASES / "measure_noise_listing.txt")
    with pytest.raises(measure.MeasureError):
        measure.noise_share_percent(total, devices, ["xa.xdac"])


@pytest.mark.parametrize("name", ["measure_noise_listing_garbled.txt", "measure_noise_listing_no_total.txt",
                                  "measure_missing_listing.txt"])
def test_bad_noise_listing_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read_noise_listing(CASES / name)


def test_post_noise_share_needs_the_listing(tmp_path):
    for name in ("noise.txt", "pulse.txt", "pulse_info.txt"):
        (tmp_path / name).write_text("0 0\n")
    result, _ = run_post_args(["noise", "--share", "bias=xa.xbias"], tmp_path)
    assert result.returncode != 0


def run_post_args(arguments, folder):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, "-m", "moolark.post", *arguments], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=60), None


# bench sensor model

def test_shot_resistor_makes_2qi_at_every_temperature():
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    run = subprocess.run([ngspice, "-b", str(CASES / "shot_noise.sp")], cwd=ROOT, env=dict(os.environ),
                         capture_output=True, text=True, timeout=60)
    assert run.returncode == 0, run.stdout + run.stderr
    densities = {}
    for line in run.stdout.splitlines():
        name, _, value = line.partition(" = ")
        if name.startswith("shot_noise_"):
            densities[int(name[len("shot_noise_"):])] = float(value)

    # 4kT/R of a resistor that follows absolute temperature equals 2qI; a resistor fixed at its 27 C
    # value would be 4.6% off at 0 C and 6.9% off at 70 C
    expected = math.sqrt(2 * measure.ELECTRON_CHARGE * LEAKAGE)
    assert sorted(densities) == [0, 27, 70]
    for celsius, density in densities.items():
        assert density == pytest.approx(expected, rel=5e-3), celsius
