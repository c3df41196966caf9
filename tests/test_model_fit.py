import math

import numpy as np
import pytest

from moolark import model_bench, model_fit
from moolark.model_fit import FitError

FREQ = np.logspace(2, 8, 121)

CSA = {"tau_reset": 5e-6, "tau_rise": 3e-9, "tau_pole": 250e-9, "tau_zero": 200e-9}
CF_EFF = 60e-15
SHAPER = {"gain": 2.9, "tau": 184e-9, "q": 0.55, "tau_extra": 7e-9, "q_extra": 0.47}
NOISE = {"white_series": (10e-9) ** 2, "flicker_series": 6e-13, "white_parallel": (27e-15) ** 2}


def csa_data(cf_eff=CF_EFF):
    return model_fit.csa_response(FREQ, CSA["tau_reset"] / cf_eff, CSA["tau_reset"], CSA["tau_rise"],
                                  CSA["tau_pole"], CSA["tau_zero"])


def shaper_data(gain=SHAPER["gain"]):
    return model_fit.shaper_response(FREQ, gain, SHAPER["tau"], SHAPER["q"], SHAPER["tau_extra"],
                                     SHAPER["q_extra"])


def noise_data(**terms):
    values = dict(NOISE, **terms)
    return np.sqrt(model_fit.input_noise_power(FREQ, 1e-12, values["white_series"], values["flicker_series"],
                                               values["white_parallel"]))


# CSA

def test_csa_recovers_gain_and_poles():
    result = model_fit.fit_csa(FREQ, csa_data())
    assert result["cf_eff"] == pytest.approx(CF_EFF, rel=0.01)
    for name in ("tau_reset", "tau_rise"):
        assert result[name] == pytest.approx(CSA[name], rel=0.02)
    assert result["tau_zero"] / result["tau_pole"] == pytest.approx(0.8, rel=0.02)


def test_csa_follows_a_doubled_gain():
    assert model_fit.fit_csa(FREQ, csa_data(CF_EFF / 2))["cf_eff"] == pytest.approx(CF_EFF / 2, rel=0.01)


def test_csa_reports_an_inverted_output():
    assert model_fit.fit_csa(FREQ, -csa_data())["cf_eff"] == pytest.approx(-CF_EFF, rel=0.01)


# shaper

def test_shaper_recovers_gain_and_poles():
    result = model_fit.fit_shaper(FREQ, shaper_data())
    for name, value in SHAPER.items():
        assert result[name] == pytest.approx(value, rel=0.02), name


def test_shaper_reports_a_missing_inversion():
    assert model_fit.fit_shaper(FREQ, -shaper_data())["gain"] == pytest.approx(-SHAPER["gain"], rel=0.02)


def test_shaper_pair_of_equal_poles_is_the_cr_rc_pair():
    tau_cr, tau_rc = model_fit.real_poles(100e-9, 0.5)
    assert tau_cr == pytest.approx(100e-9)
    assert tau_rc == pytest.approx(100e-9)
    assert model_fit.real_poles(100e-9, 0.6) is None


# noise

def test_noise_recovers_the_three_terms():
    result = model_fit.fit_noise(FREQ, noise_data(), 1e-12)
    for name, value in NOISE.items():
        assert result[name] == pytest.approx(value, rel=0.01), name


def test_noise_without_flicker():
    result = model_fit.fit_noise(FREQ, noise_data(flicker_series=0.0), 1e-12)
    assert result["flicker_series"] < 1e-3 * NOISE["flicker_series"]
    assert result["white_series"] == pytest.approx(NOISE["white_series"], rel=0.01)


def test_noise_series_terms_follow_the_input_capacitance():
    result = model_fit.fit_noise(FREQ, noise_data(), 2e-12)
    assert result["white_series"] == pytest.approx(NOISE["white_series"] / 4, rel=0.01)


SHAPER_NOISE = {"white_ota": (18e-9) ** 2, "flicker_ota": 1e-10, "white_shaper_series": (50e-9) ** 2,
                "white_shaper_parallel": (200e-15) ** 2}
SHAPER_TERMS = [SHAPER[name] for name in ("gain", "tau", "q", "tau_extra", "q_extra")]


def shaper_noise_data(**terms):
    values = dict(SHAPER_NOISE, **terms)
    return np.sqrt(model_fit.shaper_noise_power(FREQ, SHAPER_TERMS, 1e-12, *values.values()))


def test_shaper_noise_recovers_the_four_terms():
    result = model_fit.fit_shaper_noise(FREQ, shaper_noise_data(), SHAPER_TERMS, 1e-12)
    for name, value in SHAPER_NOISE.items():
        assert result[name] == pytest.approx(value, rel=0.01), name


def test_shaper_noise_of_the_ota_alone():
    data = shaper_noise_data(white_shaper_series=0.0, white_shaper_parallel=0.0)
    result = model_fit.fit_shaper_noise(FREQ, data, SHAPER_TERMS, 1e-12)
    assert result["white_ota"] == pytest.approx(SHAPER_NOISE["white_ota"], rel=0.01)
    assert result["white_shaper_parallel"] < 1e-3 * SHAPER_NOISE["white_shaper_parallel"]


def test_ota_noise_gain_is_one_below_the_band():
    assert model_fit.shaper_noise_gain([1.0], *SHAPER_TERMS)[0] == pytest.approx(1.0, rel=1e-4)


# bad input

@pytest.mark.parametrize("fit", [model_fit.fit_csa, model_fit.fit_shaper])
def test_transfer_with_nan_fails(fit):
    data = csa_data()
    data[40] = np.nan
    with pytest.raises(FitError):
        fit(FREQ, data)


@pytest.mark.parametrize("fit", [model_fit.fit_csa, model_fit.fit_shaper])
def test_transfer_that_is_empty_or_short_fails(fit):
    with pytest.raises(FitError):
        fit([], [])
    with pytest.raises(FitError):
        fit(FREQ[:5], csa_data()[:5])


def test_transfer_with_unequal_lengths_or_falling_frequency_fails():
    with pytest.raises(FitError):
        model_fit.fit_csa(FREQ[:-1], csa_data())
    with pytest.raises(FitError):
        model_fit.fit_shaper(FREQ[::-1], shaper_data())


def test_noise_with_nan_or_no_capacitance_fails():
    data = noise_data()
    data[3] = np.nan
    with pytest.raises(FitError):
        model_fit.fit_noise(FREQ, data, 1e-12)
    with pytest.raises(FitError):
        model_fit.fit_noise(FREQ, noise_data(), 0.0)
    with pytest.raises(FitError):
        model_fit.fit_noise(FREQ, -noise_data(), 1e-12)


def test_shaper_noise_with_nan_or_no_capacitance_fails():
    data = shaper_noise_data()
    data[7] = np.nan
    with pytest.raises(FitError):
        model_fit.fit_shaper_noise(FREQ, data, SHAPER_TERMS, 1e-12)
    with pytest.raises(FitError):
        model_fit.fit_shaper_noise(FREQ, shaper_noise_data(), SHAPER_TERMS, -1e-12)


# reset

def decay(i_reset, cf_eff=60e-15, tau_reset=5e-6, height=0.03):
    """CSA output after a step of charge at 200 ns, discharged by i_reset tanh(v / v_reset)."""
    v_reset = i_reset * tau_reset / cf_eff
    time = np.arange(0, 3e-6, 1e-9)
    out = np.zeros_like(time)
    v = 0.0
    for k in range(1, time.size):
        if time[k] >= 200e-9 and v == 0.0:
            v = height
        else:
            v -= i_reset * math.tanh(v / v_reset) / cf_eff * 1e-9
        out[k] = v
    return time, out + 0.4


def test_reset_current_recovered():
    time, out = decay(0.2e-9)
    assert model_fit.reset_current(time, out, 150e-9, 60e-15, 5e-6) == pytest.approx(0.2e-9, rel=0.05)


def test_reset_current_of_a_linear_decay_is_unbounded():
    time, out = decay(1e-6)
    assert math.isinf(model_fit.reset_current(time, out, 150e-9, 60e-15, 5e-6))


def test_reset_without_a_pulse_fails():
    time = np.arange(0, 3e-6, 1e-9)
    with pytest.raises(FitError):
        model_fit.reset_current(time, np.full_like(time, 0.4), 150e-9, 60e-15, 5e-6)
    with pytest.raises(FitError):
        model_fit.reset_current(time, np.full_like(time, np.nan), 150e-9, 60e-15, 5e-6)


# bench files

def test_parameter_file_that_is_garbled_fails(tmp_path):
    path = tmp_path / "model_params.json"
    path.write_text('{"parameters": {"gain": "three"}}')
    with pytest.raises(model_bench.BenchError):
        model_bench.load_parameters(path)
    path.write_text("gain = 3")
    with pytest.raises(model_bench.BenchError):
        model_bench.load_parameters(path)
    with pytest.raises(model_bench.BenchError):
        model_bench.load_parameters(tmp_path / "absent.json")


def test_echoed_figure_must_be_there_once():
    assert model_bench.echoed("trim_code = 31\n", "trim_code", "log") == 31
    with pytest.raises(model_bench.BenchError):
        model_bench.echoed("trim_code = 31\ntrim_code = 30\n", "trim_code", "log")
    with pytest.raises(model_bench.BenchError):
        model_bench.echoed("trim_code = nan\n", "trim_code", "log")
    with pytest.raises(model_bench.BenchError):
        model_bench.echoed("", "trim_code", "log")
