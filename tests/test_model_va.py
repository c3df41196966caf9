"""The compiled channel model in ngspice against the fit's own transfer and noise equations."""

import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from moolark import measure, model_bench, model_fit

ROOT = Path(__file__).resolve().parents[1]
SOURCE = ROOT / "model" / "moolark_channel.va"

PARAMETERS = {
    "cf_eff": 60e-15, "tau_rise": 3e-9, "tau_pole": 250e-9, "tau_zero": 200e-9, "tau_reset": 5e-6,
    "i_reset": 1e-6, "gain": 2.9, "tau_shaper": 180e-9, "q_shaper": 0.55, "tau_extra": 7e-9, "q_extra": 0.47,
    "baseline": 0.5, "c_input": 1e-12, "white_series": (9e-9) ** 2, "flicker_series": 3e-11,
    "white_parallel": (25e-15) ** 2, "c_shaper": 1e-12, "white_ota": (18e-9) ** 2, "flicker_ota": 1e-10,
    "white_shaper_series": (50e-9) ** 2, "white_shaper_parallel": (200e-15) ** 2,
}

DECK = """\
moolark model test: transfer and noise of the compiled model
.include model_card.spice
n1 in csa out {name}
cload out 0 0.5p
iq in 0 dc 0 ac 1
.control
pre_osdi {osdi}
ac dec 10 1k 100meg
let out_re = real(v(out))
let out_im = imag(v(out))
wrdata transfer.txt out_re out_im
noise v(out) iq dec 10 1k 100meg 1
setplot previous
wrdata noise.txt onoise_spectrum
echo "test_done = 1"
.endc
.end
"""


@pytest.fixture(scope="module")
def run(tmp_path_factory):
    """Compile the model, run the deck and return its folder."""
    folder = tmp_path_factory.mktemp("model_va")
    openvaf = shutil.which("openvaf")
    assert openvaf, "openvaf is not installed"
    osdi = folder / "moolark_channel.osdi"
    compiled = subprocess.run([openvaf, str(SOURCE), "-o", str(osdi)], capture_output=True, text=True)
    assert compiled.returncode == 0 and osdi.is_file(), compiled.stdout + compiled.stderr

    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "model_card.spice").write_text(model_bench.model_card(PARAMETERS))
    (folder / "test.sp").write_text(DECK.format(name=model_bench.MODEL_NAME, osdi=osdi))
    model_bench.run_ngspice(folder, "test.sp", "test_done")
    return folder


def shaper_terms():
    return [PARAMETERS[name] for name in ("gain", "tau_shaper", "q_shaper", "tau_extra", "q_extra")]


def channel_transfer(freq):
    csa = model_fit.csa_response(freq, PARAMETERS["tau_reset"] / PARAMETERS["cf_eff"], PARAMETERS["tau_reset"],
                                 PARAMETERS["tau_rise"], PARAMETERS["tau_pole"], PARAMETERS["tau_zero"])
    return csa * model_fit.shaper_response(freq, *shaper_terms())


def test_transfer_follows_the_equations(run):
    freq, (real, imag) = measure.read_wrdata(run / "transfer.txt", 2)
    np.testing.assert_allclose(real + 1j * imag, channel_transfer(freq), rtol=1e-3)


def test_noise_follows_the_equations(run):
    freq, density = measure.read_trace(run / "noise.txt")
    at_input = model_fit.input_noise_power(freq, PARAMETERS["c_input"], PARAMETERS["white_series"],
                                           PARAMETERS["flicker_series"], PARAMETERS["white_parallel"])
    shaper = model_fit.shaper_noise_power(freq, shaper_terms(), PARAMETERS["c_shaper"], PARAMETERS["white_ota"],
                                          PARAMETERS["flicker_ota"], PARAMETERS["white_shaper_series"],
                                          PARAMETERS["white_shaper_parallel"])
    expected = np.sqrt(np.abs(channel_transfer(freq)) ** 2 * at_input + shaper)
    np.testing.assert_allclose(density, expected, rtol=1e-3)
