"""Parameters of the channel model fitted to transistor AC and noise data."""

import math

import numpy as np
from scipy import optimize

from moolark.measure import MeasureError


class FitError(MeasureError):
    pass


def _checked(freq, values, least, what, complex_values=False):
    """freq and values as arrays of one dimension and equal length, finite, freq positive and rising."""
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values, dtype=complex if complex_values else float)
    if freq.ndim != 1 or freq.shape != values.shape:
        raise FitError(f"{what}: frequency and values differ in shape")
    if freq.size < least:
        raise FitError(f"{what}: {freq.size} points, a fit needs at least {least}")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(values))):
        raise FitError(f"{what}: a value is not finite")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise FitError(f"{what}: frequency must be positive and rising")
    if np.any(values == 0):
        raise FitError(f"{what}: a response of zero cannot be fitted")
    return freq, values


def _checked_noise(freq, density, least, capacitance, what):
    """_checked for a noise density referred to a capacitance, which must be positive."""
    freq, density = _checked(freq, density, least, what)
    if np.any(density < 0):
        raise FitError(f"{what}: negative density")
    if not (math.isfinite(capacitance) and capacitance > 0):
        raise FitError(f"{what}: input capacitance {capacitance!r} is not usable")
    return freq, density


def _weights(weight, size, what):
    if weight is None:
        return np.ones(size)
    weight = np.asarray(weight, dtype=float)
    if weight.shape != (size,) or not np.all(np.isfinite(weight)) or np.any(weight < 0) or not np.any(weight > 0):
        raise FitError(f"{what}: weights must be finite, non-negative, one a point and not all zero")
    return weight


def _fit_log(model, start, freq, response, weight, what):
    """Least squares on the complex log ratio of model to data, for either sign of the data.

    The parameters are the logs of positive quantities. Both signs are tried,
    because a sign guessed from the phase is easily wrong near a pole.
    """
    s = 2j * np.pi * freq
    root = np.sqrt(weight)

    def residual(logs, sign):
        ratio = sign * model(s, np.exp(logs)) / response
        error = np.log(ratio)
        return np.concatenate([root * error.real, root * error.imag])

    best = None
    for sign in (1.0, -1.0):
        result = optimize.least_squares(residual, np.log(start), args=(sign,), method="lm", xtol=1e-12,
                                        ftol=1e-12, max_nfev=2000)
        cost = float(np.sum(result.fun ** 2))
        if best is None or cost < best[0]:
            best = (cost, sign, np.exp(result.x))
    cost, sign, values = best
    if not np.all(np.isfinite(values)):
        raise FitError(f"{what}: the fit did not converge")
    rms = math.sqrt(cost / (2 * np.sum(weight)))
    return sign, values, rms


# CSA

def csa_response(freq, transimpedance, tau_reset, tau_rise, tau_pole=None, tau_zero=None):
    """Output volts per ampere collected: a reset pole, a rise pole and an optional pole-zero pair."""
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    response = transimpedance / ((1 + s * tau_reset) * (1 + s * tau_rise))
    if tau_pole is not None:
        response = response * (1 + s * tau_zero) / (1 + s * tau_pole)
    return response


def _first_crossing(freq, magnitude, level):
    below = np.nonzero(magnitude < level)[0]
    return freq[below[0]] if below.size else freq[-1]


def fit_csa(freq, response, weight=None):
    """Charge gain, reset and rise time constants and a pole-zero pair from the CSA's transimpedance.

    The returned cf_eff is the effective feedback capacitance, tau_reset over
    the DC transimpedance, and is negative when the output falls for collected
    electrons. The pair (tau_pole, tau_zero) carries the slow change of the
    loop's signal loss across the shaper's band.
    """
    freq, response = _checked(freq, response, 8, "CSA transfer", complex_values=True)
    weight = _weights(weight, freq.size, "CSA transfer")
    magnitude = np.abs(response)

    dc = magnitude[0]
    tau_reset = 1 / (2 * np.pi * _first_crossing(freq, magnitude, dc / math.sqrt(2)))
    charge_gain = magnitude * 2 * np.pi * freq
    top = int(np.argmax(charge_gain))
    tau_rise = 1 / (2 * np.pi * _first_crossing(freq[top:], charge_gain[top:], charge_gain[top] / math.sqrt(2)))
    tau_pole = math.sqrt(tau_reset * tau_rise)

    def model(s, p):
        return p[0] / ((1 + s * p[1]) * (1 + s * p[2])) * (1 + s * p[4]) / (1 + s * p[3])

    start = [dc, tau_reset, tau_rise, tau_pole, 0.9 * tau_pole]
    sign, (transimpedance, tau_reset, tau_rise, tau_pole, tau_zero), rms = _fit_log(model, start, freq, response,
                                                                                    weight, "CSA transfer")
    return {
        "cf_eff": sign * tau_reset / transimpedance,
        "tau_reset": tau_reset,
        "tau_rise": tau_rise,
        "tau_pole": tau_pole,
        "tau_zero": tau_zero,
        "rms_log_error": rms,
    }


# shaper

def shaper_response(freq, gain, tau, q, tau_extra, q_extra):
    """Shaper transfer -G s tau / ((1 + s tau/q + s^2 tau^2)(1 + s tau_e/q_e + s^2 tau_e^2)).

    With q = 0.5 the first section is the CR-RC pair with both time constants
    equal to tau. The second section holds the OTA's own poles.
    """
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    main = 1 + s * tau / q + (s * tau) ** 2
    extra = 1 + s * tau_extra / q_extra + (s * tau_extra) ** 2
    return -gain * s * tau / (main * extra)


def fit_shaper(freq, response, weight=None):
    """Gain, time constant and quality factor of the CR-RC pair and of the OTA's pair.

    The gain is negative when the shaper does not invert. Of the two pairs
    the slower one is reported as the CR-RC pair.
    """
    freq, response = _checked(freq, response, 8, "shaper transfer", complex_values=True)
    weight = _weights(weight, freq.size, "shaper transfer")
    magnitude = np.abs(response)

    top = int(np.argmax(magnitude))
    tau = 1 / (2 * np.pi * freq[top])
    start = [2 * magnitude[top], tau, 0.5, tau / 10, 0.5]

    def model(s, p):
        return p[0] * s * p[1] / ((1 + s * p[1] / p[2] + (s * p[1]) ** 2) * (1 + s * p[3] / p[4] + (s * p[3]) ** 2))

    sign, (gain, tau, q, tau_extra, q_extra), rms = _fit_log(model, start, freq, response, weight, "shaper transfer")
    if tau_extra > tau:
        gain = gain * tau / tau_extra
        tau, q, tau_extra, q_extra = tau_extra, q_extra, tau, q
    return {
        "gain": -sign * gain,
        "tau": tau,
        "q": q,
        "tau_extra": tau_extra,
        "q_extra": q_extra,
        "rms_log_error": rms,
    }


def real_poles(tau, q):
    """The two time constants of 1 + s tau/q + s^2 tau^2, or None when the pair is complex."""
    if q > 0.5:
        return None
    root = math.sqrt(1 - 4 * q * q)
    return tau * (1 + root) / (2 * q), tau * (1 - root) / (2 * q)


# noise

def input_noise_power(freq, c_input, white_series, flicker_series, white_parallel):
    """S_i(f) = i_n^2 + (2 pi f C_t)^2 (e_w^2 + K_f / f), in A^2/Hz."""
    freq = np.asarray(freq, dtype=float)
    omega = 2 * np.pi * freq
    return white_parallel + (omega * c_input) ** 2 * (white_series + flicker_series / freq)


def _fit_power(power, columns, weight, what):
    """Non-negative terms whose sum of columns best matches power, by relative error."""
    rows = columns / power[:, None] * np.sqrt(weight)[:, None]
    scale = np.max(np.abs(rows), axis=0)
    if not np.all(scale > 0):
        raise FitError(f"{what}: a term has no weight anywhere")
    terms, _ = optimize.nnls(rows / scale, np.sqrt(weight))
    terms = terms / scale
    error = np.log(columns @ terms / power)
    if not np.all(np.isfinite(error)):
        raise FitError(f"{what}: the fitted power is zero somewhere")
    rms = math.sqrt(float(np.sum(weight * error ** 2) / np.sum(weight)))
    return terms, rms


def fit_noise(freq, input_density, c_input, weight=None):
    """Series white, series flicker and parallel white terms from the input-referred noise.

    input_density is in A/sqrt(Hz). The fit is a non-negative least squares
    on the relative error of the power, so every decade counts alike unless
    weighted. Only C_t e_w and C_t^2 K_f are seen, so the series terms are
    referred to the given c_input.
    """
    freq, density = _checked_noise(freq, input_density, 4, c_input, "input noise")
    weight = _weights(weight, freq.size, "input noise")

    omega = 2 * np.pi * freq
    columns = np.column_stack([np.ones_like(freq), (omega * c_input) ** 2 / freq, (omega * c_input) ** 2])
    (white_parallel, flicker_series, white_series), rms = _fit_power(density ** 2, columns, weight, "input noise")
    return {
        "white_series": float(white_series),
        "flicker_series": float(flicker_series),
        "white_parallel": float(white_parallel),
        "rms_log_error": rms,
    }


def shaper_noise_gain(freq, gain, tau, q, tau_extra, q_extra):
    """|P - H|, the gain from a noise voltage at the OTA's input to the output.

    Around an ideal OTA that gain is 1 - H for the inverting transfer H, and
    the OTA's own pair P filters both terms alike.
    """
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    ota = 1 / (1 + s * tau_extra / q_extra + (s * tau_extra) ** 2)
    return np.abs(ota - shaper_response(freq, gain, tau, q, tau_extra, q_extra))


def shaper_noise_power(freq, shaper, c_shaper, white_ota, flicker_ota, white_series, white_parallel):
    """Output noise power of the shaper alone, in V^2/Hz, for its transfer terms `shaper`.

    The OTA's white and flicker voltage reach the output through P - H, a
    white voltage in series with the input through H, and a white current
    into the summing node through H / (s C), C being the input capacitor.
    """
    freq = np.asarray(freq, dtype=float)
    through_ota = shaper_noise_gain(freq, *shaper) ** 2
    through_input = np.abs(shaper_response(freq, *shaper)) ** 2
    omega_c = 2 * np.pi * freq * c_shaper
    return (through_ota * (white_ota + flicker_ota / freq)
            + through_input * (white_series + white_parallel / omega_c ** 2))


def fit_shaper_noise(freq, output_density, shaper, c_shaper, weight=None):
    """The four noise terms of the shaper from its own output noise with its input held.

    output_density is in V/sqrt(Hz), shaper holds the fitted (gain, tau, q,
    tau_extra, q_extra), and the parallel current is referred to c_shaper.
    """
    freq, density = _checked_noise(freq, output_density, 6, c_shaper, "shaper noise")
    weight = _weights(weight, freq.size, "shaper noise")

    terms = np.eye(4)
    columns = np.column_stack([shaper_noise_power(freq, shaper, c_shaper, *row) for row in terms])
    (white_ota, flicker_ota, white_series, white_parallel), rms = _fit_power(density ** 2, columns, weight,
                                                                             "shaper noise")
    return {
        "white_ota": float(white_ota),
        "flicker_ota": float(flicker_ota),
        "white_shaper_series": float(white_series),
        "white_shaper_parallel": float(white_parallel),
        "rms_log_error": rms,
    }


# reset

def reset_current(time, csa, t_start, cf_eff, tau_reset, settle=300e-9):
    """Saturation current of the reset from the CSA output's decay after a pulse.

    The reset is modelled as i = I tanh(v / V) with I / V = cf_eff / tau_reset
    (the small-signal decay). From `settle` after the CSA peak to the end of the
    trace the mean discharge current cf_eff * (-dv/dt) is compared with that
    law at the mean output, and I is solved for. A discharge as fast as the
    small-signal law (no saturation seen) returns infinity.
    """
    time = np.asarray(time, dtype=float)
    csa = np.asarray(csa, dtype=float)
    if time.ndim != 1 or time.shape != csa.shape or time.size < 10:
        raise FitError("reset: time and CSA output must be equal arrays of ten or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(csa))):
        raise FitError("reset: a value is not finite")
    if not (cf_eff > 0 and tau_reset > 0):
        raise FitError("reset: cf_eff and tau_reset must be positive")

    before = np.searchsorted(time, t_start, side="right") - 1
    if before < 0 or before >= time.size - 2:
        raise FitError("reset: start lies outside the trace")
    deviation = csa - csa[before]
    top = before + int(np.argmax(deviation[before:]))
    if deviation[top] <= 0:
        raise FitError("reset: the CSA output does not rise after the start")
    window = time >= time[top] + settle
    if np.count_nonzero(window) < 5:
        raise FitError("reset: the trace ends too soon after the CSA peak")

    span = time[window][-1] - time[window][0]
    current = cf_eff * (deviation[window][0] - deviation[window][-1]) / span
    level = float(np.mean(deviation[window]))
    conductance = cf_eff / tau_reset
    if current <= 0:
        raise FitError("reset: the CSA output does not fall after its peak")
    if current >= conductance * level * 0.999:
        return math.inf

    # I tanh(g v / I) rises with I towards g v, so the root is bracketed
    def excess(amps):
        return amps * math.tanh(conductance * level / amps) - current

    return optimize.brentq(excess, current * (1 + 1e-9), current * 1e6, xtol=1e-18, rtol=1e-10)
