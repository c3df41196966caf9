"""The model bench: fit the Verilog-A channel model at one corner and compare it with the transistors."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from moolark import measure, model_fit
from moolark.measure import MeasureError

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "moolark_channel.osdi"
KIT_OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
MODEL_NAME = "moolark_channel_fit"

CHARGE = 2e-15
T_START = 200e-9
SENSOR = 1e-12
SHAPER_INPUT = 1e-12

# the CSA's gain at 2 fC is taken over this window; two passes settle it, because the reset law moves with it
GAIN_WINDOW = (250e-9, 600e-9)
GAIN_STEPS = 2

SPICEINIT = """\
set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
{osdi}
"""

# braces doubled, because the decks go through str.format
PULSE = "pwl(0 0 {{tq}} 0 {{tq+0.5n}} {{qin/4.5n}} {{tq+4.5n}} {{qin/4.5n}} {{tq+5n}} 0)"

TRANSISTOR_DECK = f"""\
moolark model bench: the channel on transistors, noise and the 2 fC pulse after the trim search
.include {{header}}
.include {{netlist}}
.param cdet=1p
.param qin=2f tq=200n
.include {{root}}/spice/moolark_analog.spice
.include {{root}}/benches/sensor.spice
.include {{root}}/benches/analog_drive.spice
xshot in 0 moolark_shot

* collected charge, 4 ns pulse; AC 1 drives the noise
iq in 0 dc 0 ac 1 {PULSE}

.control
source {{root}}/benches/trim_search.ctl

op
let baseline = v(out)
let csa_dc = v(xa.csa_out)
echo "transistor_baseline = $&baseline"
echo "transistor_csa_dc = $&csa_dc"

noise v(out) iq dec 20 1k 100meg 1
setplot previous
wrdata transistor_noise.txt onoise_spectrum inoise_spectrum

* .noise stops with "no data saved" under a save list, so the list comes only now
save out
tran 1n 1.5u
wrdata transistor_pulse.txt v(out)
echo "transistor_done = 1"
.endc
.end
"""

# The bias cell enabled, with the switches open, as both block decks drive it
BIAS_DRIVE = """\
vdd vdd 0 {vdd}
iref vdd iref 2u
rref vdd iref 10meg
ven en 0 {vdd}
venn en_n 0 0
vcal cal 0 0
vcaln cal_n 0 {vdd}
xbias vdd 0 iref en en_n ibcsa vcasn vcasp ipr vpr irst ibsh vref idac vtarget cal cal_n moolark_bias"""

# The CSA block: the amplifier with its bias cell, trim DAC and decoupling, at the code that the channel's
# search found, with the switches open and the shaper as its load. Its transfer, its output noise and its
# 2 fC pulse give every CSA parameter, so the channel's own pulse above is only compared, never fitted.
CSA_DECK = f"""\
moolark model bench: the CSA block on transistors, loaded by the shaper, transfer, noise and 2 fC pulse
.include {{header}}
.include {{netlist}}
.param cdet=1p
.param qin=2f tq=200n
.include {{root}}/benches/sensor.spice
{{bias_drive}}
{{code_sources}}
xcsa vdd 0 in csa_out csa_out vs vdac ibcsa vcasn vcasp ipr vpr irst cal cal_n moolark_csa
xcdec vs 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1
xdac vdd 0 idac b0 b1 b2 b3 b4 b5 vdac moolark_dac
xshaper vdd 0 csa_out out out vref ibsh cal cal_n moolark_shaper
cload out 0 0.5p
xsensor in 0 moolark_sensor
xshot in 0 moolark_shot
iq in 0 dc 0 ac 1 {PULSE}

.control
op
let csa_dc = v(csa_out)
echo "block_csa_dc = $&csa_dc"

ac dec 20 100 100meg
let csa_re = real(v(csa_out))
let csa_im = imag(v(csa_out))
let out_re = real(v(out))
let out_im = imag(v(out))
wrdata csa_ac.txt csa_re csa_im out_re out_im

noise v(csa_out) iq dec 20 1k 100meg 1
setplot previous
wrdata csa_noise.txt onoise_spectrum inoise_spectrum

save csa_out
tran 1n 1.5u
wrdata csa_pulse.txt v(csa_out)
echo "block_done = 1"
.endc
.end
"""

# The shaper alone, fed by its bias cell and driven at the amplifier's output level. The bias outputs that
# serve the CSA and the DAC are left open: they are separate mirror branches, and the bench checks that the
# shaper's baseline here matches the channel's.
SHAPER_DECK = """\
moolark model bench: the shaper block on transistors, transfer and noise
.include {header}
.include {netlist}
{bias_drive}
xshaper vdd 0 in out out vref ibsh cal cal_n moolark_shaper
vin in 0 dc {csa_dc:.9g} ac 1
cload out 0 0.5p

.control
op
let baseline = v(out)
echo "shaper_baseline = $&baseline"
ac dec 20 100 100meg
let out_re = real(v(out))
let out_im = imag(v(out))
wrdata shaper_ac.txt out_re out_im
noise v(out) vin dec 20 1k 100meg 1
setplot previous
wrdata shaper_noise.txt onoise_spectrum
echo "shaper_done = 1"
.endc
.end
"""

# each block's operating point may differ from the channel's by this much at most
BASELINE_TOLERANCE = 2e-3

MODEL_DECK = f"""\
moolark model bench: the fitted model, 2 fC pulse and noise
.param qin=2f tq=200n
.include model_card.spice
n1 in csa out {MODEL_NAME}
cload out 0 0.5p
iq in 0 dc 0 ac 1 {PULSE}

.control
pre_osdi {{osdi}}
tran 1n 1.5u
wrdata model_pulse.txt v(out) v(csa)
noise v(out) iq dec 20 1k 100meg 1
setplot previous
wrdata model_noise.txt onoise_spectrum inoise_spectrum
echo "model_done = 1"
.endc
.end
"""


class BenchError(MeasureError):
    pass


# ngspice

def write_spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    lines = "\n".join(f"osdi {kit / name}" for name in KIT_OSDI)
    (folder / ".spiceinit").write_text(SPICEINIT.format(osdi=lines))


def run_ngspice(folder, deck, done):
    """Run a deck in batch mode; any error, a non-zero exit or a missing end marker fails."""
    log_path = folder / (Path(deck).stem + ".log")
    try:
        with open(log_path, "w") as log:
            result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    except FileNotFoundError:
        raise BenchError("ngspice is not installed") from None
    text = log_path.read_text(errors="replace")
    if result.returncode != 0:
        raise BenchError(f"{deck}: ngspice exited with {result.returncode}, see {log_path}")
    errors = [line for line in text.splitlines() if re.match(r"\s*error", line, re.IGNORECASE)
              or "aborted" in line]
    if errors:
        raise BenchError(f"{deck}: {errors[0].strip()} (see {log_path})")
    if echoed(text, done, log_path) != 1:
        raise BenchError(f"{deck}: did not run to its end, see {log_path}")
    return text


def echoed(text, name, where):
    found = re.findall(rf"^{re.escape(name)} = (\S+)\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise BenchError(f"{where}: expected one line '{name} = ...', found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise BenchError(f"{where}: '{name} = {found[0]}' is not a number") from None
    if not math.isfinite(value):
        raise BenchError(f"{where}: '{name} = {found[0]}' is not finite")
    return value


# model card

def model_card(parameters, name=MODEL_NAME):
    """A .model line of the compiled module with the given parameters."""
    fields = "\n".join(f"+ {key}={value:.9g}" for key, value in parameters.items())
    return f".model {name} moolark_channel\n{fields}\n"


def load_parameters(path):
    """Model parameters from the model_params.json that the bench wrote."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        parameters = data["parameters"]
    except FileNotFoundError:
        raise BenchError(f"{path}: no such file") from None
    except (ValueError, KeyError, TypeError):
        raise BenchError(f"{path}: not a model parameter file") from None
    if not parameters or not all(isinstance(v, (int, float)) and math.isfinite(v) for v in parameters.values()):
        raise BenchError(f"{path}: a parameter is missing or not a finite number")
    return data


# fit

def fit(folder, baseline):
    scale, (csa_re, csa_im, out_re, out_im) = measure.read_wrdata(folder / "csa_ac.txt", 4)
    csa = csa_re + 1j * csa_im
    out = out_re + 1j * out_im
    shaper_scale, (shaper_re, shaper_im) = measure.read_wrdata(folder / "shaper_ac.txt", 2)
    if not np.array_equal(shaper_scale, scale):
        raise BenchError("the shaper block and the CSA block were swept over different frequencies")
    shaper = shaper_re + 1j * shaper_im
    freq_noise, (out_noise, _) = measure.read_wrdata(folder / "transistor_noise.txt", 2)
    amplifier_freq, (amplifier_noise, amplifier_input) = measure.read_wrdata(folder / "csa_noise.txt", 2)
    shaper_freq, shaper_noise = measure.read_trace(folder / "shaper_noise.txt")
    if not (np.array_equal(amplifier_freq, freq_noise) and np.array_equal(shaper_freq, freq_noise)):
        raise BenchError("the noise runs were swept over different frequencies")
    time, pulse_out = measure.read_trace(folder / "transistor_pulse.txt")
    csa_time, pulse_csa = measure.read_trace(folder / "csa_pulse.txt")

    # transfers weighted by the response of the CSA block with its shaper load
    band = np.abs(out) / np.max(np.abs(out))
    csa_fit = model_fit.fit_csa(scale, csa, band)
    shaper_fit = model_fit.fit_shaper(scale, shaper, band)
    if csa_fit["cf_eff"] <= 0:
        raise BenchError("the CSA output falls for collected electrons")
    if shaper_fit["gain"] <= 0:
        raise BenchError("the shaper does not invert")
    shaper_terms = [shaper_fit[name] for name in ("gain", "tau", "q", "tau_extra", "q_extra")]

    # each block's noise weighted by its share of the channel's output power per decade
    through_shaper = np.abs(model_fit.shaper_response(freq_noise, *shaper_terms))
    share = (amplifier_noise * through_shaper) ** 2 * freq_noise
    noise_fit = model_fit.fit_noise(freq_noise, amplifier_input, SENSOR, share / np.max(share))
    share = shaper_noise ** 2 * freq_noise
    shaper_noise_fit = model_fit.fit_shaper_noise(freq_noise, shaper_noise, shaper_terms, SHAPER_INPUT,
                                                  share / np.max(share))

    i_reset = reset(csa_time, pulse_csa, csa_fit["cf_eff"], csa_fit["tau_reset"])

    parameters = {
        "cf_eff": csa_fit["cf_eff"],
        "tau_rise": csa_fit["tau_rise"],
        "tau_pole": csa_fit["tau_pole"],
        "tau_zero": csa_fit["tau_zero"],
        "tau_reset": csa_fit["tau_reset"],
        "i_reset": i_reset,
        "gain": shaper_fit["gain"],
        "tau_shaper": shaper_fit["tau"],
        "q_shaper": shaper_fit["q"],
        "tau_extra": shaper_fit["tau_extra"],
        "q_extra": shaper_fit["q_extra"],
        "baseline": baseline,
        "c_input": SENSOR,
        "white_series": noise_fit["white_series"],
        "flicker_series": noise_fit["flicker_series"],
        "white_parallel": noise_fit["white_parallel"],
        "c_shaper": SHAPER_INPUT,
        "white_ota": shaper_noise_fit["white_ota"],
        "flicker_ota": shaper_noise_fit["flicker_ota"],
        "white_shaper_series": shaper_noise_fit["white_shaper_series"],
        "white_shaper_parallel": shaper_noise_fit["white_shaper_parallel"],
    }
    errors = {"csa": csa_fit["rms_log_error"], "shaper": shaper_fit["rms_log_error"],
              "noise": noise_fit["rms_log_error"], "shaper_noise": shaper_noise_fit["rms_log_error"]}
    transistor = {"time": time, "out": pulse_out, "csa_time": csa_time, "csa": pulse_csa, "freq": freq_noise,
                  "noise": out_noise}
    return parameters, errors, transistor


def reset(time, csa, cf_eff, tau_reset):
    i_reset = model_fit.reset_current(time, csa, T_START, cf_eff, tau_reset)
    if math.isinf(i_reset):
        # no saturation seen: a saturation current far above the pulse's keeps the small-signal law
        i_reset = 1e3 * CHARGE / tau_reset
    return i_reset


def csa_ratio(time, csa, model_time, model_csa):
    """Mean ratio of the transistors' CSA pulse to the model's over the shaper's window."""
    window = (time >= GAIN_WINDOW[0]) & (time <= GAIN_WINDOW[1])
    if np.count_nonzero(window) < 10:
        raise BenchError("the transistors' CSA trace does not cover the gain window")
    ours = csa[window] - csa[np.searchsorted(time, T_START, side="right") - 1]
    theirs = np.interp(time[window], model_time, model_csa)
    if np.any(ours <= 0) or np.any(theirs <= 0):
        raise BenchError("a CSA pulse is not positive over the gain window")
    return float(np.mean(ours / theirs))


def pulse_figures(time, out, freq, noise):
    t_peak, value = measure.pulse_extremum(time, out, T_START)
    enc = measure.enc_electrons(freq, noise, CHARGE, time, out, T_START)
    return {"peak": value, "tpeak": t_peak - T_START, "enc": enc}


def run(folder, header, netlist, corner):
    if not OSDI.is_file():
        raise BenchError(f"{OSDI} is missing; make model compiles it")
    write_spiceinit(folder)

    # transistors
    (folder / "transistors.sp").write_text(TRANSISTOR_DECK.format(header=header, netlist=netlist, root=ROOT))
    log = run_ngspice(folder, "transistors.sp", "transistor_done")
    trim_code = echoed(log, "trim_code", folder / "transistors.log")
    baseline = echoed(log, "transistor_baseline", folder / "transistors.log")
    csa_dc = echoed(log, "transistor_csa_dc", folder / "transistors.log")

    # CSA block, at the channel's code
    code = int(round(trim_code))
    sources = "\n".join(f"vb{bit} b{bit} 0 {{{(code >> bit) & 1}*vdd}}" for bit in range(6))
    (folder / "csa.sp").write_text(CSA_DECK.format(header=header, netlist=netlist, root=ROOT, bias_drive=BIAS_DRIVE,
                                                 code_sources=sources))
    log = run_ngspice(folder, "csa.sp", "block_done")
    block_csa_dc = echoed(log, "block_csa_dc", folder / "csa.log")
    if abs(block_csa_dc - csa_dc) > BASELINE_TOLERANCE:
        raise BenchError(f"the CSA block's output, {block_csa_dc * 1e3:.1f} mV, is not the channel's, "
                         f"{csa_dc * 1e3:.1f} mV")

    # shaper block
    (folder / "shaper.sp").write_text(SHAPER_DECK.format(header=header, netlist=netlist, bias_drive=BIAS_DRIVE,
                                                       csa_dc=csa_dc))
    log = run_ngspice(folder, "shaper.sp", "shaper_done")
    shaper_baseline = echoed(log, "shaper_baseline", folder / "shaper.log")
    if abs(shaper_baseline - baseline) > BASELINE_TOLERANCE:
        raise BenchError(f"the shaper block's baseline, {shaper_baseline * 1e3:.1f} mV, is not the channel's, "
                         f"{baseline * 1e3:.1f} mV")

    parameters, errors, transistor = fit(folder, baseline)

    # the model, with the CSA's charge gain moved from its small-signal value to its gain at 2 fC in the CSA block
    (folder / "model.sp").write_text(MODEL_DECK.format(osdi=OSDI))
    cf_small = parameters["cf_eff"]
    for _ in range(GAIN_STEPS):
        (folder / "model_card.spice").write_text(model_card(parameters))
        run_ngspice(folder, "model.sp", "model_done")
        model_time, (model_out, model_csa) = measure.read_wrdata(folder / "model_pulse.txt", 2)
        ratio = csa_ratio(transistor["csa_time"], transistor["csa"], model_time, model_csa)
        parameters["cf_eff"] /= ratio
        parameters["i_reset"] = reset(transistor["csa_time"], transistor["csa"], parameters["cf_eff"],
                                      parameters["tau_reset"])

    (folder / "model_card.spice").write_text(model_card(parameters))
    run_ngspice(folder, "model.sp", "model_done")
    model_time, (model_out, _) = measure.read_wrdata(folder / "model_pulse.txt", 2)
    model_freq, (model_noise, _) = measure.read_wrdata(folder / "model_noise.txt", 2)

    ours = pulse_figures(transistor["time"], transistor["out"], transistor["freq"], transistor["noise"])
    theirs = pulse_figures(model_time, model_out, model_freq, model_noise)
    if ours["peak"] == 0:
        raise BenchError("the transistors give no pulse")

    figures = {
        "peak_err_pct": 100 * abs(theirs["peak"] - ours["peak"]) / abs(ours["peak"]),
        "peak_model_mv": abs(theirs["peak"]) * 1e3,
        "peak_transistor_mv": abs(ours["peak"]) * 1e3,
        "tpeak_model_ns": theirs["tpeak"] * 1e9,
        "tpeak_transistor_ns": ours["tpeak"] * 1e9,
        "enc_model_e": theirs["enc"],
        "enc_transistor_e": ours["enc"],
        "enc_err_pct": 100 * abs(theirs["enc"] - ours["enc"]) / ours["enc"],
        "trim_code": trim_code,
        "fit_charge_gain_mv_per_fc": 1e-15 / parameters["cf_eff"] * 1e3,
        "fit_charge_gain_above_small_signal_pct": 100 * (cf_small / parameters["cf_eff"] - 1),
        "fit_cf_eff_ff": parameters["cf_eff"] * 1e15,
        "fit_tau_rise_ns": parameters["tau_rise"] * 1e9,
        "fit_tau_pole_ns": parameters["tau_pole"] * 1e9,
        "fit_tau_zero_ns": parameters["tau_zero"] * 1e9,
        "fit_tau_reset_us": parameters["tau_reset"] * 1e6,
        "fit_reset_current_na": parameters["i_reset"] * 1e9,
        "fit_shaper_gain": parameters["gain"],
        "fit_tau_shaper_ns": parameters["tau_shaper"] * 1e9,
        "fit_q_shaper": parameters["q_shaper"],
        "fit_tau_extra_ns": parameters["tau_extra"] * 1e9,
        "fit_q_extra": parameters["q_extra"],
        "fit_baseline_mv": parameters["baseline"] * 1e3,
        "fit_white_nv_rthz": math.sqrt(parameters["white_series"]) * 1e9,
        "fit_flicker_1khz_nv_rthz": math.sqrt(parameters["flicker_series"] / 1e3) * 1e9,
        "fit_parallel_fa_rthz": math.sqrt(parameters["white_parallel"]) * 1e15,
        "fit_ota_white_nv_rthz": math.sqrt(parameters["white_ota"]) * 1e9,
        "fit_ota_flicker_1khz_nv_rthz": math.sqrt(parameters["flicker_ota"] / 1e3) * 1e9,
        "fit_shaper_series_nv_rthz": math.sqrt(parameters["white_shaper_series"]) * 1e9,
        "fit_shaper_parallel_fa_rthz": math.sqrt(parameters["white_shaper_parallel"]) * 1e15,
        "fit_csa_err_pct": 100 * errors["csa"],
        "fit_shaper_err_pct": 100 * errors["shaper"],
        "fit_noise_err_pct": 100 * errors["noise"],
        "fit_shaper_noise_err_pct": 100 * errors["shaper_noise"],
        "shaper_baseline_offset_mv": (shaper_baseline - baseline) * 1e3,
        "csa_block_offset_mv": (block_csa_dc - csa_dc) * 1e3,
    }
    # written last, because make model-run takes a corner whose file exists as fitted
    data = {"corner": corner, "parameters": parameters, "fit_rms_log_error": errors, "figures": figures}
    (folder / "model_params.json").write_text(json.dumps(data, indent=2) + "\n")
    return figures


def main():
    names = ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        sys.stderr.write(f"moolark.model_bench: {', '.join(missing)} not set\n")
        return 2
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    for path in (header, netlist):
        if not path.is_file():
            sys.stderr.write(f"moolark.model_bench: {path} is missing\n")
            return 2
    if not folder.is_dir():
        sys.stderr.write(f"moolark.model_bench: {folder} is not a folder\n")
        return 2

    try:
        figures = run(folder, header.resolve(), netlist.resolve(), os.environ["SIGNOFF_CORNER"])
    except MeasureError as err:
        sys.stderr.write(f"moolark.model_bench: {err}\n")
        return 1

    print("peak_model_mv, tpeak_model_ns and enc_model_e are the Verilog-A model's, run in ngspice with the "
          "parameters fitted here.")
    print("The _transistor_ figures are the transistors' at the same corner, from the channel run (transistors.sp), "
          "which nothing is fitted to.")
    print("Every fit_ figure is a model parameter: the CSA's, fit_charge_gain_mv_per_fc among them, from the CSA block "
          "run (csa.sp), and the shaper's from the shaper block run (shaper.sp).")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
